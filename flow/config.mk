# ORFS design configuration of the band-select logic (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)

export DESIGN_NAME = band_select
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
# flow/run.py writes the track and global-route settings here before each run
GENERATED_DIR ?= $(PROJECT_DIR)/build/flow/tcl

# Sources
export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/band_select.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# ABC aims at clk_div, because the platform would take the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 2800

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export MAKE_TRACKS = $(GENERATED_DIR)/make_tracks.tcl

# Clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Routing
export FASTROUTE_TCL = $(GENERATED_DIR)/fastroute.tcl
export OR_SEED = 7

# Decap cells break rule M1.b, so fill with plain fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
