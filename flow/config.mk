# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ------------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME   = wake_sequencer
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# Floorplan
# IHP's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130

# Timing corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The stock repair runs before POST_CTS_TCL, so it is skipped and redone in
# the hook once the SDC has been read again with the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_HOOKS)/post_cts.tcl
export FLOW_SDC               = $(SDC_FILE)

# Routing
export MAKE_TRACKS   = $(FLOW_HOOKS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl

# Fill goes in after routing, and decap cells are clean only when placed
# before it, so the fill has none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
