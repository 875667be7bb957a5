# OpenROAD flow settings for bogsel_ctrl on sky130hd

BOGSEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BOGSEL_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = bogsel_ctrl
export DESIGN_NICKNAME = bogsel_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BOGSEL_FLOW)/../rtl/bogsel_ctrl.sv
export SDC_FILE           = $(BOGSEL_FLOW)/bogsel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(BOGSEL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(BOGSEL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The registers behind the clock gate exchange no data with SLEEP and the
# VDDP_OK synchroniser, which only feed the gate's enable. We leave the two
# groups unbalanced, because the delay buffers of a balanced tree all sit
# ahead of the enable's half-cycle path and take 2.4 ns of its slack at slow.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# Floorplan
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $(BOGSEL_FLOW)/corner_slack.tcl
