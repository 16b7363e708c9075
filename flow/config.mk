# knit-rail sequencer, ORFS design configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = knit_sequencer
export DESIGN_NICKNAME = knit_sequencer
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/knit_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WAKE_CYCLES 6
export SDC_FILE = $(FLOW_DIR)/knit_sequencer.sdc

# Pass the SDC to the post-CTS hook under a name of its own, because the flow unsets SDC_FILE there
export KNIT_SEQUENCER_SDC = $(FLOW_DIR)/knit_sequencer.sdc

# Corners
# Repair at both Liberty corners, not only the typical one that the flow defaults to
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves and its root as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
