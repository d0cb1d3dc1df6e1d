# pll_ctrl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc

# repair at the slow and the fast corner in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.58
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED = 1

# Fill with plain fillers only, because the kit's decap cells inserted after
# detailed routing are not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
