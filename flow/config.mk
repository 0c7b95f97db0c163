export DESIGN_NAME = gd_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GOALDER_ROOT)/rtl/gd_ctrl.sv
export SDC_FILE = $(GOALDER_ROOT)/flow/gd_ctrl.sdc

# CORNERS
# Repair must see both extremes, or hold is repaired at one corner only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired 0.1 ns past zero, so that it stays positive once the routed nets are extracted.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The TopMetal straps need a 54 um core, and the trim's flip-flops filled 60 um to 95%, so it is 72 um.
export DIE_AREA = 0 0 112 112
export CORE_AREA = 20 20 92 92

# Without it the flow starts a thread for every core of the machine.
export NUM_CORES = 2
