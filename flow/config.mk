export DESIGN_NAME = kahla_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KAHLA_ROOT)/rtl/kahla_ctrl.sv
export SDC_FILE      = $(KAHLA_ROOT)/flow/kahla_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the cells are slower cold than hot, so ss_n40C_1v60 is the slow view, beyond the
# macro's ss_cold (1.62 V, 0 C). ff_n40C_1v95 has the faster flop clock-to-output of the
# two 1.95 V views, and that arc decides the hold of the short flop-to-flop paths.
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(KAHLA_ROOT)/flow/corner_slack.tcl
