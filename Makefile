# motbiq build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
BUILD := build

LEAVES := ptat_core bias_mirror cccii_p cccii_n xref splitter level_shifter
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test clean
all: netlists

netlists: $(NETLISTS)

# Netlist one leaf schematic as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
