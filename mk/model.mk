# Verilog-A model

.PHONY: model
model: $(BUILD)/model/motbiq.osdi

all: model

$(BUILD)/model/motbiq.osdi: model/motbiq.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Record the model's sweeps at typical into doc/ (outside CI)
.PHONY: model-records
model-records: netlists rtl layout model
	signoff sim signoff/motbiq.toml model --corner typical
	$(PYTHON) model/records.py $(BUILD)/signoff/motbiq.sim.model/spec/model/typical

