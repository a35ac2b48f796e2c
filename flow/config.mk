# ==================================================================================================
# config.mk: OpenROAD flow settings for the control logic
# ==================================================================================================
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME        = gadrix_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.68
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100
export POST_CTS_TCL         = $(FLOW_DIR)/post_cts.tcl

# finish
# Decap cells break rule M1.b of the kit's deck, so only fill cells close the rows. Metal fill
# and its density rules belong to the host chip, which fills around the block.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 0

# run
export NUM_CORES          ?= 2
export OR_SEED            = 42
