SIGNOFF_RUN ?= build/signoff/tokar
RUN_COMMIT ?=
RUN_OPTIONS = $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

.PHONY: plots datasheet

# outside CI: simulations of the run's own netlists at tt, some 7 minutes on 2 cores
plots: logic $(VENV)/done
	$(VENV)/bin/python scripts/plots.py $(SIGNOFF_RUN) $(RUN_OPTIONS)

datasheet:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) $(RUN_OPTIONS)
