# motbiq build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := ptat_core bias_mirror cccii_p cccii_n xref splitter level_shifter capbank keeper cccii_d
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists main test pytest signoff clean
all: netlists rtl main

netlists: $(NETLISTS)

# Netlist one leaf schematic as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

-include mk/*.mk

# Filter a mixer's IF through the whole IP at the typical corner
main: netlists rtl layout model
	signoff sim signoff/motbiq.toml function --corner typical

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl layout model
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# Record untrimmed f0 over mismatch samples at every corner (outside CI)
.PHONY: mismatch
mismatch: netlists rtl layout
	$(PYTHON) tb/mismatch.py
