# Control logic through the stock ASAP7 flow

export PLATFORM = asap7
export DESIGN_NAME = shudlx_logic
export DESIGN_NICKNAME = shudlx_logic

export SHUDLX_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(sort $(wildcard $(SHUDLX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SHUDLX_ROOT)/flow/shudlx_logic.sdc
export SHUDLX_SDC = $(SDC_FILE)

# Synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 25

# Port budgets count from the built tree, so timing is repaired in our own hook after CTS
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SHUDLX_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
