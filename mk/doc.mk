# Datasheet plots

# Plot the datasheet's wake-up and noise curves from transistor runs at typical (outside CI)
.PHONY: datasheet-plots
datasheet-plots: netlists rtl layout model
	signoff sim signoff/motbiq.toml wake --corner typical
	signoff sim signoff/motbiq.toml noise --corner typical
	$(PYTHON) doc/plot_runs.py $(BUILD)/signoff/motbiq.sim.wake/spec/wake/typical \
	  $(BUILD)/signoff/motbiq.sim.noise/spec/noise/typical
