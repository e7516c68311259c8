# Trim controller on sg13g2_stdcell

TRIM_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TRIM_CTRL_DIR)/../../rtl/trim_ctrl.sv)
export SDC_FILE = $(TRIM_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The SDC carries the derates. The margins cover the final timing's extraction, whose RC is
# scaled for each corner.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core ring needs the platform's 17.5 um core margin, so the core starts 20 um inside the die.
# The cells fill about half of it.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and room on each layer for the router
export MAKE_TRACKS = $(TRIM_CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_CTRL_DIR)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

