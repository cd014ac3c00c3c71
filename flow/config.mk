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

export CORE_UTILIZATION       = 45
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60

# A free site between neighbouring cells leaves pin access far fewer cell
# pairs to solve (3.6 CPU minutes down to 0.5) and detailed routing fewer
# clashes on M1 and M2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ==============================================================================
# Early timing check
# ==============================================================================
# The bench reads the count of unconstrained endpoints after floorplan and
# routes only when it is zero.

export POST_FLOORPLAN_TCL     = $(PROJECT_DIR)/flow/unconstrained.tcl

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
# Routing
# ==============================================================================
# Detailed routing reuses the pin access points of global routing, so no
# repair may change the netlist in between. The repair after global routing
# only moved setup slack at the slow corner, which keeps a wide margin.

export FASTROUTE_TCL           = $(PROJECT_DIR)/flow/fastroute.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# ==============================================================================
# Reports
# ==============================================================================
# The stock metrics reports after each stage and the IR drop analysis of the
# power grid are skipped to save CPU, because the bench reads neither. The
# final design area, which the metrics report used to print, comes from
# final_corners.tcl. Empty net voltages leave the platform's defaults unset.

export SKIP_REPORT_METRICS    = 1
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
export POST_FINAL_REPORT_TCL  = $(PROJECT_DIR)/flow/final_corners.tcl
