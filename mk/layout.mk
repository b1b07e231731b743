# Drawn layouts

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE

CONVEYORS := cccii_p cccii_n cccii_d

CELLS := $(BUILD)/layout/capbank.gds $(BUILD)/layout/xref.gds $(CONVEYORS:%=$(BUILD)/layout/%.gds)

.PHONY: layout
layout: $(CELLS) $(BUILD)/layout/biquad_core.gds

all: layout
signoff: layout

# Magic returns 0 after a failed script, so check for the GDS it should write
$(BUILD)/layout/capbank.gds: layout/core.tcl layout/procs.tcl layout/pcell.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > $(@D)/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

$(BUILD)/layout/xref.gds: layout/xref.tcl layout/procs.tcl layout/pcell.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/xref.tcl > $(@D)/xref_magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/xref_magic.log; exit 1; }

$(BUILD)/layout/cccii_%.gds: layout/cccii_%.tcl layout/cccii.tcl layout/procs.tcl layout/pcell.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(@D)/cccii_$*_magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/cccii_$*_magic.log; exit 1; }

$(BUILD)/layout/biquad_core.gds: layout/biquad_core.tcl layout/procs.tcl $(CELLS)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/biquad_core.tcl > $(@D)/biquad_core_magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(@D)/biquad_core_magic.log; exit 1; }

# Redraw the layout picture of the README from the placed core (committed, outside CI)
.PHONY: layout-picture
layout-picture: layout
	$(PYTHON_EXE) doc/plot_layout.py doc/layout.png $(BUILD)/layout/biquad_core.gds
