# misfold_cal on sg13g2_stdcell

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = misfold_cal
export DESIGN_NICKNAME = misfold_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/misfold_cal.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/misfold_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's Liberty copies are an older revision than the kit's, so read the kit's
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 also binds the clock tree's leaves
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Repair hold to 0.2 ns, because sign-off times each corner alone with a 5% derate
export HOLD_SLACK_MARGIN = 0.2

# Put routing tracks on the cells' grid, which cuts detailed routing to seconds
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
