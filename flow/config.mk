# ------------------------------------------------------------------------------
# flow/config.mk    ORFS design configuration of bbpll_ctrl
# ------------------------------------------------------------------------------
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ==============================================================================
# Design
# ==============================================================================
# The d_cosim wrapper is left out, because it only adapts the ports for ngspice.

export PLATFORM               = asap7
export DESIGN_NAME            = bbpll_ctrl
export DESIGN_NICKNAME        = bbpll_ctrl
export VERILOG_FILES          = $(filter-out %_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/logic/rtl/*.sv)))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(PROJECT_DIR)/flow/constraints.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ==============================================================================
# Corners
# ==============================================================================
# Synthesis maps at the slow corner. The platform's default is the fast one.

export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION       = 35
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.45

# ==============================================================================
# Timing repair
# ==============================================================================
# Repair after the clock tree runs in post_cts.tcl, once the port budgets
# have been moved to the built tree. SDC_FILE is unset in that step, so the
# constraints are passed under a name of their own.

export HOLD_SLACK_MARGIN      = 30
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export BBPLL_SDC              = $(PROJECT_DIR)/flow/constraints.sdc

# ==============================================================================
# Reports
# ==============================================================================

export POST_FINAL_REPORT_TCL  = $(PROJECT_DIR)/flow/final_corners.tcl
