# =============================================================================
# config.mk  ORFS design setup of maid_cal on sky130hd
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = maid_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/maid_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc, the adders of the counters map to slow ripple chains.
export SYNTH_ARGS         = -noabc

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------

# At 1.6 V the cold slow corner is slower than the hot one. The hold margin
# covers the gap between the flow's parasitics and the extracted ones.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and run
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.55
export OR_SEED            = 1
export NUM_CORES         ?= 2
