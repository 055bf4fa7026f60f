# replay_ctrl through the stock flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = replay_ctrl
export DESIGN_NICKNAME = replay_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/replay_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/replay_ctrl.sdc

# for the SDC's own reads and the post-CTS step, where SDC_FILE is no longer set
export CONTROLLER_FLOW_DIR = $(FLOW_DIR)
export CONTROLLER_SDC = $(FLOW_DIR)/replay_ctrl.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the 0.48 um site and the 0.42 um row grid, which the platform's miss
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing repair runs after the tree with the port budgets taken from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
