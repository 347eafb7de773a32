# yc_logic on sky130hd

export DESIGN_NAME = yc_logic
export DESIGN_NICKNAME = yc_logic
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# Sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/yc_pkg.sv \
  $(filter-out %/yc_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(PROJECT_DIR)/flow/yc_logic.sdc

# The flow unsets SDC_FILE after synthesis, and both hooks read the SDC again
export YC_SDC_FILE = $(PROJECT_DIR)/flow/yc_logic.sdc
export POST_SYNTH_TCL = $(PROJECT_DIR)/flow/clock_buffers.tcl

# Repair both corners, with supplies outside 1.71 to 1.89 V. At 1.60 V the cold library is the
# slower one (inv_1 about 20%, dfrtp_1 clock to Q 4%), and at 1.95 V the cold one has the
# faster clock to Q, which sets hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree from the SDC read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Three threads, because the flow runs beside the analog benches in CI
export NUM_CORES ?= 3
