# bora_ctrl on asap7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM           = asap7
export DESIGN_NAME        = bora_ctrl
export DESIGN_NICKNAME    = bora_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ROOT_DIR)/rtl/bora_pkg.sv $(ROOT_DIR)/rtl/bora_sdm.sv \
                            $(ROOT_DIR)/rtl/bora_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/bora_ctrl.sdc
# half of REF: the Gray count is sampled on the falling edge
export ABC_CLOCK_PERIOD_IN_PS = 2000

# synthesis at the slow Liberty; repair at slow and fast
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ps, as the SDC
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 100

# floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.50
