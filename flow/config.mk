# tulsyn control logic on sky130hd

TULSYN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
TULSYN_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = tulsyn_ctrl
export DESIGN_NICKNAME = tulsyn_ctrl

export VERILOG_FILES = $(TULSYN_ROOT)/rtl/tulsyn_ctrl.sv
export SDC_FILE = $(TULSYN_ROOT)/flow/constraint.sdc

# Corners
# The slow view sits below the macro's 1.71 V and above its 85 C, the fast one above 1.89 V and at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TULSYN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TULSYN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
export NUM_CORES = 2
