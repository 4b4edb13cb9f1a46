export DESIGN_NAME = offset_search
export PLATFORM    = ihp-sg13g2

OFFSET_SEARCH_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(OFFSET_SEARCH_DIR)/../rtl/offset_search.sv
export SDC_FILE           = $(OFFSET_SEARCH_DIR)/offset_search.sdc
export SYNTH_HDL_FRONTEND = slang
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
# Liberty's fanout limit of 8 binds the tree as well. The tree builder picks buf_8 and buf_16
# by default, which took 0.48 mW at typical for 116 sinks, against 0.25 mW with buf_4.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# FINISH
# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
