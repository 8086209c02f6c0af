# Test sequencer through the stock flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = test_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/test_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# both Liberty corners in every step, synthesis against the slow one
export CORNERS   = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so timing is repaired after the
# SDC is read again in post_cts.tcl. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(FLOW_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
