export DESIGN_NAME = trim_ctrl
export PLATFORM    = sky130hd

# SOURCES
CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/trim_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# FLOORPLAN
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.3 95.2
export PLACE_DENSITY = 0.50

# CORNERS
CORNER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
