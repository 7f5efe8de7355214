# March C- controller on sky130hd

export DESIGN_NAME = march_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(LISRF_ROOT)/rtl/march_controller.sv
export SDC_FILE = $(LISRF_ROOT)/flow/march_controller.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
export NUM_CORES = 2

# Slack of each corner, written with the final reports
export POST_FINAL_REPORT_TCL = $(LISRF_ROOT)/flow/corner_slack.tcl
