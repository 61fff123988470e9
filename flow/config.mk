export DESIGN_NAME = neptic_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEPTIC_ROOT)/rtl/neptic_ctrl.sv
export SDC_FILE = $(NEPTIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# without -noabc the adders on sky130hd become slow ripple chains
export SYNTH_ARGS = -noabc

# timing repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0

# port delays count from the built tree, so timing is repaired after the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NEPTIC_ROOT)/flow/post_cts.tcl
export NEPTIC_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1
