# armos_seq on sky130hd through the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ARMOS_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = armos_seq
export DESIGN_NICKNAME = armos_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARMOS_ROOT)/rtl/armos_seq.sv
export SDC_FILE = $(FLOW_DIR)/armos_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Both views are at -40 C: at 1.60 V the cold library is the slower one, and at 1.95 V (the kit has
# no view at 1.98 V) it has the faster flip-flops.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# At 35 % the detailed router spent a minute on one stubborn tile, so the core is kept sparse.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
