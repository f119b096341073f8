# risquad_ctrl on the stock flow
export DESIGN_NAME = risquad_ctrl
export PLATFORM = sky130hd

# Read the RTL with the slang frontend, as SystemVerilog
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/risquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/risquad_ctrl.sdc

# Repair and time both extremes
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fix the die at 50 um
# At a CORE_UTILIZATION of 20% the 110 um2 of cells give a 25 um die, too
# narrow for the stock grid's met4 straps (PDN-0185).
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.6

# Record each corner's slack
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
