# nitvox_sar on ihp-sg13g2, run by scripts/sar_flow.py

SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/../..)
SAR_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nitvox_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/nitvox_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc

# the kit's own Liberty, which is newer than the copy in the platform
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SAR_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SAR_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# route
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
