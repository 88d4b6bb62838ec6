# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of pll_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl
export PLATFORM             = sky130hd

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(PROJECT_DIR)/rtl/pll_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE             = $(FLOW_DIR)/pll_ctrl.sdc

export CORE_UTILIZATION     = 40

# ==============================================================================
# Corners and repair margins
# ==============================================================================

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN   = 0.1
export HOLD_SLACK_MARGIN    = 0.2

# ==============================================================================
# Hooks
# ==============================================================================

# Output budgets count from the built tree, so the CTS step's timing repair is
# moved into the hook, after the SDC has been read again. SDC_FILE is erased by
# then, so the hook finds the SDC under its own name.
export PLL_CTRL_SDC                     = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING           = 1
export POST_CTS_TCL                     = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# Corner slack on the extracted layout
export POST_FINAL_REPORT_TCL            = $(FLOW_DIR)/corner_slack.tcl
