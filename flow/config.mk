# errand-bridge: trim_sar (rtl/trim_sar.sv) through the stock OpenROAD flow
# ($FLOW_HOME, ORFS) on sky130_fd_sc_hd. Read by ORFS's Makefile through
# DESIGN_CONFIG; flow/run.sh sets WORK_HOME outside the source tree.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trim_sar.sdc
# SDC_FILE is unset after the tree is built: post_cts.tcl reads this name.
export TRIM_SDC           = $(FLOW_DIR)/trim_sar.sdc

# Two corners, both repaired: slow for setup (ss, 1.60 V, -40 C: slower than
# ss at 100 C in this library, 0.611 against 0.566 ns for dfxtp_1 clock to Q),
# fast for hold (ff, 1.95 V, -40 C). They bracket the supply's 1.62 to 1.98 V
# and 0 to 70 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Some 60 flip-flops and their next-state logic: a small core, loosely placed
# so that routing converges in one pass.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Hold repaired with margin; setup has 1 us to spare.
export HOLD_SLACK_MARGIN = 0.1
# Port budgets follow the tree: the SDC is read again once the tree is built,
# then timing is repaired (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
