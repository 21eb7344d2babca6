# ORFS configuration of the rotation logic: make -C $FLOW_HOME DESIGN_CONFIG=<this file>

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = rotation
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rotation.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/rotation.sdc

# Area mapping in ABC, because the 62.5 ns clock leaves the paths a wide margin
export ABC_AREA = 1

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Pins on the top and bottom edges only. On the left and right the ring's via
# stacks sit on every row rail, next to the pin tracks, and one pin beside a
# stack cost the detailed router sixteen extra iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks are off the cells' grid, which slows the router down
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers without decap cells, as signoff's help on closing (ihp-sg13g2) advises.
# Both kinds pass the kit's DRC decks on this block.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed, two threads
export OR_SEED = 7
export NUM_CORES = 2
