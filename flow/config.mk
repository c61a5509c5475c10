# OpenROAD-flow-scripts configuration of cw_ctrl (sky130hd).
# Run through flow/run_flow.sh, which works in build/flow/.
CW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = cw_ctrl
export DESIGN_NICKNAME = cw_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CW_ROOT)/rtl/cw_ctrl.sv
export SDC_FILE      = $(CW_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after CTS: the post-CTS hook reads it under this name
export CW_SDC_FILE   = $(CW_ROOT)/flow/constraint.sdc

# Timing at both ends of the range: slow is ss 1.60 V -40 C (the project's ss_cold;
# slower than ss 1.60 V 100 C here), fast is ff 1.95 V 100 C (its ff_hot).
CW_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CW_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# yosys without its own ABC pass (the flow still maps through ABC); the
# counter and the decode are written shallow in the RTL
export SYNTH_ARGS = -noabc

# about 700 cells: a small core, placed loosely
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# timing repair after the clock tree is in the hook, with the SDC sourced again
# once the tree is built (port budgets count from the mean clock arrival)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(CW_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
