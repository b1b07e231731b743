# Verilog-A model

.PHONY: model
model: $(BUILD)/model/motbiq.osdi

all: model

$(BUILD)/model/motbiq.osdi: model/motbiq.va
	@mkdir -p $(@D)
	openvaf $< -o $@
