LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/tokar_core.gds
LAYOUT_PNG := doc/tokar_core.png

.PHONY: layout
layout: $(LAYOUT_GDS)

# the script writes the picture along with the gds
$(LAYOUT_GDS): layout/tokar_core.py mk/layout.mk
	$(LAYOUT_PYTHON) layout/tokar_core.py $(LAYOUT_GDS) $(LAYOUT_PNG)
