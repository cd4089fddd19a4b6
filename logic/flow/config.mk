# ==============================================================================
# config.mk   ORFS design settings for wake_sequencer
# ==============================================================================

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
FLOW_PROJECT    := $(abspath $(FLOW_DESIGN_DIR)/../..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM        = ihp-sg13g2

# Yosys's own reader takes the SystemVerilog source as it is, so no slang
# front end is set. FLOOR keeps its default of 5.
export VERILOG_FILES = $(FLOW_PROJECT)/logic/wake_sequencer.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock nets too, so the leaf
# clusters are kept at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill list to keep the routed fill clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
