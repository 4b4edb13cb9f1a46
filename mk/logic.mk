# OFFSET SEARCH LOGIC

IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_RTL    := rtl/offset_search.sv
LOGIC_MODEL  := model/comparator.sv
LOGIC_COSIM  := build/rtl/offset_search_cosim.vvp
LOGIC_TB     := build/tb/offset_search_tb.vvp

.PHONY: rtl logic-test

rtl: $(LOGIC_COSIM)

# ngspice loads this file through d_cosim, so its top must be the wrapper alone.
$(LOGIC_COSIM): rtl/offset_search_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s offset_search_cosim -o $@ $^

# The comparators of the testbench are the real-number model, which reads its parameters
# from the same file as the testbench.
$(LOGIC_TB): tb/offset_search_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s offset_search_tb -o $@ $^

logic-test:
	sh benches/logic.sh
