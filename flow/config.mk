# ------------------------------------------------------------------------------
# config.mk    stock-flow settings of the sequencer
# ------------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs only the corners it loads, so both are given. The platform
# supplies SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, so they are remade on the
# cells' own pitches, and the layer adjustment is set here in place of the
# platform's routing script.
export MAKE_TRACKS              = $(FLOW_CONFIG_DIR)tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty limits every pin to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# Decap cells carry wide Metal1 shapes, and the fill is placed after detailed
# routing, so they are left out of it.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
