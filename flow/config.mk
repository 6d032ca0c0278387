# SAR engine, OpenROAD flow

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENGINE_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
ENGINE_LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_engine
export DESIGN_NICKNAME = sar_engine
export PLATFORM = ihp-sg13g2

# Design and constraints
export VERILOG_FILES = $(ENGINE_ROOT)/rtl/sar_engine.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/sar_engine.sdc
export ENGINE_SDC = $(FLOW_CONFIG_DIR)/sar_engine.sdc

# Time slow and fast Liberty in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ENGINE_LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ENGINE_LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair 0.1 ns beyond zero, because the routed parasitics take some of it back
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# Clock tree
#
# The cells' Liberty limits every net to a fanout of 8, the clock too, so leaf clusters
# hold at most 8 sinks and the root is buffered every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill with filler cells only, because decap cells placed after detailed routing break its rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run on one core, as every signoff run does
export NUM_CORES = 1
