# ==============================================================================
# config.mk -- ORFS configuration of the calibration sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = godet_cal
export DESIGN_NICKNAME    = godet_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/godet_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/godet_cal.sdc

# The SDC's period is in ns, and ABC takes picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 30517578
export ABC_AREA               = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Slow is 1.60 V, the kit's nearest supply below 1.62 V, at -40 C because most
# cells are slower cold than hot at that supply. Fast is 1.95 V at -40 C,
# whose registers have the shorter clock-to-output delay of the two 1.95 V
# libraries. The kit has no library at 1.98 V.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1

# The tree is built before the SDC's port budgets can follow it, so timing is
# repaired in the hook, after the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export GODET_SDC              = $(SDC_FILE)

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_reports.tcl
