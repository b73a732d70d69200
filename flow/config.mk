FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alloc
export DESIGN_NICKNAME = alloc
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/alloc.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
export NUM_CORES = 1
