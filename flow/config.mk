# ORFS configuration of the calibration logic on sg13g2_stdcell

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = offset_cal
export PLATFORM    = ihp-sg13g2

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/offset_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow's metrics give only the worst slack over all corners: write each corner's in the final report too.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# clock tree
# The Liberty's fanout limit of 8 binds the tree too: keep leaf clusters at 8 and buffer the root's long runs.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches. An empty FASTROUTE_TCL
# makes the flow apply ROUTING_LAYER_ADJUSTMENT in place of the platform's 0.05.
export MAKE_TRACKS              = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill with plain cells only: the decap cells can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
