export DESIGN_NAME = pohtra_ctrl
export DESIGN_NICKNAME = pohtra_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../pohtra_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/pohtra_ctrl.sdc

# The flow unsets SDC_FILE after synthesis, so the hook that sources it again after the tree reads this name.
export POHTRA_SDC = $(FLOW_DIR)/pohtra_ctrl.sdc

# synthesis
export SYNTH_ARGS = -noabc

# The kit has no view at 1.98 V, so the fast corner is its nearest (1.95 V, -40 C), and the slow
# one (1.60 V, 100 C) lies just outside the supply and temperature range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Port budgets count from the registers' mean clock arrival, which exists only once the tree is built,
# so timing is repaired in the hook after the tree and not by the stage itself.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export OR_SEED = 7
