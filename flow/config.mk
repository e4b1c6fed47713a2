export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/cal_fsm.sv
export SDC_FILE = $(DESIGN_DIR)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
# The kit's Liberty ends at ss_100C_1v60 and ff_n40C_1v95, the nearest views
# to the specification's -40 to 125 C and 1.62 to 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# TIMING REPAIR
# The stock repair after the tree is replaced by post_cts.tcl, which reads the
# SDC again so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export FSM_SDC_FILE = $(DESIGN_DIR)/cal_fsm.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Hooks before every step that legalises the placement
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

export OR_SEED = 7
