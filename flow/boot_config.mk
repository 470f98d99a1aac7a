# tolfuse power-up reader, stock flow on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tolfuse_boot
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tolfuse_boot.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/boot_constraint.sdc

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs without the 5 % derate of the routed timing (flow/sta.tcl), so
# hold is repaired to 0.2 ns to leave room for the derate on the clock tree.
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
