# Decoder synthesis

RTL_SOURCES := rtl/motbiq_ctrl.sv
RTL_SCRIPTS := rtl/synth.tcl rtl/spice_netlist.py
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl
rtl: $(BUILD)/rtl/motbiq_ctrl.v $(BUILD)/rtl/motbiq_ctrl.spice

all: rtl

$(BUILD)/rtl/motbiq_ctrl.json $(BUILD)/rtl/motbiq_ctrl.v &: $(RTL_SOURCES) rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c rtl/synth.tcl -- $(@D)

$(BUILD)/rtl/motbiq_ctrl.spice: $(BUILD)/rtl/motbiq_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(STDCELL_SPICE) $@
