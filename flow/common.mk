export PLATFORM = sky130hd
export SDC_FILE = $(DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# No sky130_fd_sc_hd Liberty covers the 1.14 V supply. The slow corner is the kit's lowest-voltage slow view,
# and the 500 ns clock leaves far more margin than the step to 1.14 V can take.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
