# Calibration controller on sky130hd
FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners of the locked table
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
