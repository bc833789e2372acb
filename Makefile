PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff pending clean

all: logic

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# whole circuit at the typical corner
sim: logic layout
	$(SIGNOFF) sim signoff/tokar.toml system --corner tt

pytest: logic $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests

signoff: logic layout $(VENV)/done
	@set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

# trim yield from the model, after a whole sign-off run
.PHONY: yield
yield: $(VENV)/done
	$(VENV)/bin/python scripts/trim_yield.py $(SIGNOFF_RUN)
