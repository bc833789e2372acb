IVERILOG ?= iverilog
PYTHON ?= python3
VENV ?= build/venv

COSIM_VVP := build/cosim/tokar_trim.vvp
COSIM_SOURCES := rtl/tokar_trim_cosim.sv rtl/tokar_trim.sv

.PHONY: logic logic-bench logic-reset logic-flow

# the venv carries cocotb for the logic bench
logic: $(COSIM_VVP) $(VENV)/done

# the adapter goes first, so its timescale also covers the logic
$(COSIM_VVP): $(COSIM_SOURCES) mk/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tokar_trim_cosim -o $@ $(COSIM_SOURCES)

# cocotb bench of the search
logic-bench: $(VENV)/done
	$(VENV)/bin/python benches/logic_bench.py

# unknown inputs before reset, in Icarus
logic-reset:
	$(PYTHON) benches/logic_reset.py

# stock OpenROAD flow, routed, timed at the slow and fast corners
logic-flow:
	$(PYTHON) benches/logic_flow.py
