# ==============================================================================
# config.mk : align in the stock sky130hd flow
# ==============================================================================
ALIGN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = align
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ALIGN_ROOT)/rtl/align.sv
export SDC_FILE           = $(ALIGN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Both views lie beyond the converter's 1.71 to 1.89 V supply range.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.50

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# Hold is repaired 100 ps beyond zero, so that the extracted parasitics of the final
# route cannot take back what the estimates at each step gave.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Legalisation hooks
# ------------------------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL             = $(ALIGN_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ALIGN_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(ALIGN_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(ALIGN_ROOT)/flow/padding.tcl
