FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = efuse_sequencer
export DESIGN_NICKNAME = efuse_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/efuse_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/efuse_sequencer.sdc

# repair and timing at both ends, typical for synthesis only
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# per-corner slack for benches/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
