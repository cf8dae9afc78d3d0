export DESIGN_NAME = didtra_control
export PLATFORM    = sky130hd

export VERILOG_FILES      = rtl/didtra_control.sv
export SDC_FILE           = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the adders out of ABC, which maps them to slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

export OR_SEED   = 7
export NUM_CORES = 2
