export DESIGN_NAME = sh_ctrl
export DESIGN_NICKNAME = sh_ctrl
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sh_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc takes the period in ps, and the stock flow would pass the SDC's ns figure
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair corners
# both lie outside the channel's 1.7 to 1.9 V. the cold view is the slower of
# the two 1.60 V views for this block (temperature inversion at low supply).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# conb_1 needs a site of space on each side (npc.2)
PADDING_TCL = $(FLOW_DESIGN_DIR)padding.tcl
export PRE_GLOBAL_PLACE_TCL = $(PADDING_TCL)
export PRE_DETAIL_PLACE_TCL = $(PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING_TCL)
export PRE_CTS_TCL = $(PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(PADDING_TCL)

export NUM_CORES ?= 3
