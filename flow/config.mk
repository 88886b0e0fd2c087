# TEKLO sequencer in the stock OpenROAD flow

export DESIGN_NAME = teklo_seq
export DESIGN_NICKNAME = teklo_seq
export PLATFORM = ihp-sg13g2

export TEKLO_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export TEKLO_ROOT := $(abspath $(TEKLO_FLOW_DIR)/..)

export VERILOG_FILES = $(TEKLO_ROOT)/rtl/teklo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TEKLO_FLOW_DIR)/teklo_seq.sdc

# Time both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
# The power ring needs 20 um between core and die and a core of at least 100 um.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(TEKLO_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TEKLO_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
export POST_FINAL_REPORT_TCL = $(TEKLO_FLOW_DIR)/corners.tcl
