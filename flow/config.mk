# ------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the control logic
# ------------------------------------------------------------------------

export DESIGN_NAME     = cowbird_control
export DESIGN_NICKNAME = cowbird_control
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES  = $(abspath $(FLOW_DIR)../rtl/cowbird_control.sv)
export SDC_FILE       = $(FLOW_DIR)constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
