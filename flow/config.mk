export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAL_ROOT)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_ROOT)/flow/constraint.sdc
export CAL_SDC = $(CAL_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# The flow repairs one corner unless both are given. Slow at 100 C and 1.60 V, fast at -40 C and 1.95 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# The tree is repaired after the clock is propagated, from the project's own hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded ahead of every legalisation
export PRE_DETAIL_PLACE_TCL = $(CAL_ROOT)/flow/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CAL_ROOT)/flow/pad_ties.tcl
export PRE_CTS_TCL = $(CAL_ROOT)/flow/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CAL_ROOT)/flow/pad_ties.tcl
