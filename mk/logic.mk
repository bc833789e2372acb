IVERILOG ?= iverilog

COSIM_VVP := build/cosim/tokar_trim.vvp
COSIM_SOURCES := rtl/tokar_trim_cosim.sv rtl/tokar_trim.sv

.PHONY: logic
logic: $(COSIM_VVP)

# the adapter goes first, so its timescale also covers the logic
$(COSIM_VVP): $(COSIM_SOURCES) mk/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tokar_trim_cosim -o $@ $(COSIM_SOURCES)
