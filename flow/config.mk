export DESIGN_NAME = bist
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/bist.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Timing repair works at both Liberty corners of the test supply. Synthesis keeps the
# platform's typical Liberty, which the platform file sets for every design.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export ABC_AREA = 1

# RUN
export OR_SEED = 1
export NUM_CORES ?= 1
