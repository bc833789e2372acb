LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/tokar_core.gds
LAYOUT_PNG := doc/tokar_core.png
LAYOUT_EXTRACTED := build/extracted/tokar_core.spice
LAYOUT_MERGED := build/extracted/tokar_core_merged.spice

.PHONY: layout
layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

# the script writes the picture along with the gds
$(LAYOUT_GDS): layout/tokar_core.py mk/layout.mk
	$(LAYOUT_PYTHON) layout/tokar_core.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# Magic's extraction of the core, with each multi-finger MOS as one device of ng fingers,
# the netlist that the configurations simulate and match against the schematic
$(LAYOUT_MERGED): $(LAYOUT_GDS) scripts/merge_fingers.py signoff/tokar_core.toml
	$(SIGNOFF) extract signoff/tokar_core.toml tokar_core
	$(PYTHON) scripts/merge_fingers.py $(LAYOUT_EXTRACTED) $@
