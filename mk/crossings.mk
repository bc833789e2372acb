CROSSINGS_CONFIG ?= mk/crossings.toml

.PHONY: crossings

# outside CI: the shortest bench of each block at the four crossings, recorded in doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG)
