flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = whiga_ctrl
export PLATFORM = sky130hd

# Yosys's own Verilog reader takes no return statement in a function
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/whiga_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/whiga_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000

# the kit's slowest and fastest views; it has none at 1.98 V, so the fast one
# is at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the tree is built before the ports are budgeted
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export WHIGA_SDC = $(flow_dir)/whiga_ctrl.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the stock metrics give one worst slack over both corners
export POST_FINAL_REPORT_TCL = $(flow_dir)/final_corners.tcl
