# tx_logic on asap7 through the stock ORFS flow; flow/flow.py runs it and reads its reports
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM     = asap7
export DESIGN_NAME  = tx_logic
export DESIGN_NICKNAME = tx_logic

export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# slow corner for synthesis; both corners repaired and reported
export CORNER      = WC
export CORNERS     = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# margins the repair aims past, so that sign-off's one-corner reading keeps them positive
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

export OR_SEED = 1
export SKIP_LAST_GASP = 1
