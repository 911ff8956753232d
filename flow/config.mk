# ==============================================================================
# config.mk    ORFS design settings for the ramp controller
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = ramp_controller
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/ramp_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export CONTROLLER_SDC     = $(FLOW_DIR)/constraint.sdc

# The flow reads the period from the SDC as picoseconds, but sky130hd times
# are in nanoseconds, so ABC would aim at 50 ps without this.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA               = 1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Port delays count from the built tree, so timing is repaired after the
# SDC is read again in POST_CTS_TCL rather than inside CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
