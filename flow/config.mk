# fcf_ctrl through the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = fcf_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fcf_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# Repair and sign at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair both checks to 0.1 ns past zero, which leaves room for the routed parasitics
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Run
export OR_SEED = 7
export NUM_CORES = 2

# Per-corner slack tables beside the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
