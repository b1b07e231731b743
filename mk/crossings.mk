# Crossings configuration and runs

CROSSING_BENCHES := xref startup f0 qbp notch functions wake power thd stability q7 headroom
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low passives_high passives_low
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(BUILD)/signoff/crossings-$(bench)-$(corner)/sim.log))

.PHONY: crossings-config crossings
crossings-config: tb/crossings/crossings.toml

all: crossings-config

# Write the crossings from the sign-off configuration and the crossing corners
tb/crossings/crossings.toml: signoff/motbiq.toml tb/crossings/corners.toml tb/crossings/make_config.py
	$(PYTHON) tb/crossings/make_config.py --source signoff/motbiq.toml \
	  --corners tb/crossings/corners.toml --output $@

# Run each bench once at each crossing (outside CI, make -j 2 keeps two ngspice runs)
crossings: $(CROSSING_RUNS)
	$(PYTHON) tb/crossings/table.py --rows-only --prefix crossings $(CROSSING_BENCHES) > $(BUILD)/signoff/crossings.rst
	@echo "table in $(BUILD)/signoff/crossings.rst"

# Keep the output and seconds of one run. A missed row exits 1, and the table reports it.
$(CROSSING_RUNS): $(BUILD)/signoff/crossings-%/sim.log: tb/crossings/crossings.toml | netlists rtl layout
	@echo "crossing $*"
	@start=$$(date +%s); \
	bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	samples=$$(test $$bench = notch && echo "--samples 0"); \
	OMP_NUM_THREADS=1 signoff sim tb/crossings/crossings.toml $$bench --corner $$corner -j 1 \
	  $$samples --out $(@D) > $(@D).log 2>&1; \
	echo "exit $$?" >> $(@D).log; \
	mkdir -p $(@D); mv $(@D).log $@; echo $$(( $$(date +%s) - start )) > $(@D)/sim.seconds
