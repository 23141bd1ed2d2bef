# Calibration logic on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/cal_sar.sdc

# Size the core from the netlist
export CORE_UTILIZATION = 40

# Repair timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Bound the detailed router
export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED = 1
