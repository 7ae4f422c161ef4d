# ------------------------------------------------------------------------------
# config.mk: ORFS asap7 configuration of the PLL controller
# ------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM                           = asap7
export DESIGN_NAME                        = pll_ctrl
export VERILOG_FILES                      = $(PROJECT_ROOT)/rtl/pll_ctrl.sv
export SDC_FILE                           = $(PROJECT_ROOT)/flow/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND                 = slang

# The platform's adder map makes the 12-bit FB count a ripple of half adders,
# about 700 ps at the slow corner against FB's 500 ps. Without it, yosys gives
# the carry a logarithmic depth.
export ADDER_MAP_FILE                     =

# ORFS unsets SDC_FILE before the clock tree step, so the post-CTS script
# finds the constraints under this name
export PLL_CTRL_SDC                       = $(PROJECT_ROOT)/flow/pll_ctrl.sdc

export WORK_HOME                          = $(PROJECT_ROOT)/build/flow
export NUM_CORES                          = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Synthesis maps on the slow Liberty, because the platform default is the fast one
export CORNER                             = WC
export CORNERS                            = slow fast
export SLOW_LIB_FILES                     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES                     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION                   = 40
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.60

# Padding around each cell eases pin access on the kit's short cells. With none,
# the detailed router took about half as long again to clear its violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The port delays follow the clock tree, so timing is repaired once the tree is
# built and the constraints are read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING             = 1
export POST_CTS_TCL                       = $(PROJECT_ROOT)/flow/post_cts.tcl

# ps. The flow repairs with both corners loaded in one session, and the margins
# cover its difference from the one-corner timing of the routed design.
export SETUP_SLACK_MARGIN                 = 20
export HOLD_SLACK_MARGIN                  = 20
