# rhotrim_logic with its merge encoder through the stock flow on ihp-sg13g2, timed at 200 MHz at the slow
# and fast corners
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = rhotrim_logic
export DESIGN_NICKNAME = rhotrim_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rhotrim_logic.sv $(FLOW_DIR)/../rtl/rhotrim_merge.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, with hold margin for the 5% derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a sparse core, which the detailed router clears in fewer passes
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and no decap cells among the fill (they break M1.b)
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
