# ==============================================================================
# config.mk  OpenROAD flow settings of the PLL logic
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = pinsampler_logic
export DESIGN_NICKNAME    = pinsampler_logic
export PLATFORM           = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The platform reads the period out of the SDC by pattern, which misses a
# period held in a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# Pins stay off the left and right edges, where the via stacks from the
# Metal1 rails to the ring sit one spacing from a Metal3 pin
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree too, at the leaves and the root
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export PRE_CTS_TCL        = $(FLOW_DIR)/pclk.tcl

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# The sign-off runs other benches beside the flow
export NUM_CORES          = 2
