# Calibration logic on sky130hd

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ldo_cal
export DESIGN_NICKNAME = ldo_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/ldo_cal.sv
export SDC_FILE      = $(FLOW_CONFIG_DIR)/constraint.sdc

# Floorplan
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# Placement
# With a 30.5 us period no path is near its limit, so the timing and routability passes of the
# global placer only cost run time.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Threads
export NUM_CORES ?= 2

# Timing corners
# The logic runs from VIN (1.5 V to 1.95 V, 0 C to 70 C), so the kit corners that enclose
# that range are timed: slow at 1.44 V and fast at 1.95 V, both at -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0
