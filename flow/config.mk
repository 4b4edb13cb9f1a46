export DESIGN_NAME = offset_search
export PLATFORM    = ihp-sg13g2

OFFSET_SEARCH_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(OFFSET_SEARCH_DIR)/../rtl/offset_search.sv
export SDC_FILE           = $(OFFSET_SEARCH_DIR)/offset_search.sdc
export SYNTH_HDL_FRONTEND = slang
# The RTL's clock gates become the kit's integrated clock gate (sg13g2_lgcp_1) through the stock
# flow's OPENROAD_CLKGATE cell, which passes the clock through unless this is defined.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
# Repair runs at both corners, with a margin for the derated sign-off timing.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid of 0.48 um by 0.42 um.
export MAKE_TRACKS   = $(OFFSET_SEARCH_DIR)/tracks.tcl
export FASTROUTE_TCL = $(OFFSET_SEARCH_DIR)/fastroute.tcl

# CLOCK TREE
# The stock flow's arguments, which CTS_ARGS replaces whole, with three changes:
# - Liberty's fanout limit of 8 binds the tree as well, and buf_2 and buf_4 only: the tree
#   builder's default buf_8 and buf_16 took 0.48 mW at typical for 116 sinks, against 0.25 mW.
# - Trees for the two gated clocks alone. Ahead of the gates CLK_CAL has three sinks (the
#   search's gate and the two MODE synchroniser flops) and CLK one, and these run after READY.
#   A tree there took 6 buffers (18 uW after READY in LP), and its latency balancing 4 delay
#   buffers more (26 uW). Unbalanced, the gate's latency shows as skew on the paths out of the
#   MODE synchroniser, which switch only at a mode change and which the timing rows check.
# - No insertion delay, for the same reason.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list "sg13g2_buf_2 sg13g2_buf_4" -no_insertion_delay \
  -clk_nets "search_clock divider_clock"

# FINISH
# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
