# Crossings configuration

.PHONY: crossings-config
crossings-config: tb/crossings/crossings.toml

all: crossings-config

# Write the crossings from the sign-off configuration and the crossing corners
tb/crossings/crossings.toml: signoff/motbiq.toml tb/crossings/corners.toml tb/crossings/make_config.py
	$(PYTHON) tb/crossings/make_config.py --source signoff/motbiq.toml \
	  --corners tb/crossings/corners.toml --output $@
