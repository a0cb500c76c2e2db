RF_SEQ_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RF_SEQ_ROOT := $(abspath $(RF_SEQ_DIR)/../..)
RF_SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rf_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RF_SEQ_ROOT)/rtl/rf_seq.sv
export SDC_FILE = $(RF_SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, which the sign-off timing reads too
export TYP_LIB_FILES = $(RF_SEQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(RF_SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(RF_SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan
export DIE_AREA = 0 0 90.72 96.39
export CORE_AREA = 17.28 17.01 73.44 79.38
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(RF_SEQ_DIR)/make_tracks.tcl

# clock tree and repair
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(RF_SEQ_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(RF_SEQ_DIR)/fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
