# Stock ORFS flow of the conversion logic on ihp-sg13g2 (python3 -m cacrel.flow)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cacrel_logic
export DESIGN_NICKNAME = cacrel_logic
export PLATFORM = ihp-sg13g2

# Design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/counter.sv $(PROJECT_DIR)/rtl/convert.sv $(PROJECT_DIR)/rtl/cacrel_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/cacrel_logic.sdc
export CACREL_SDC = $(FLOW_DIR)/cacrel_logic.sdc

# Both libraries in every repair, so that hold is fixed at the fast one too
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree. The Liberty fanout limit of 8 binds the tree as well. Timing repair waits
# for the port budgets of the built tree (post_cts.tcl).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing and fill, with no decap cells among the fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
