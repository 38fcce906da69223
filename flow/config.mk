# tmctl on sky130hd
FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tmctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_INPUTS)/../rtl/tmctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/tmctl.sdc

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
