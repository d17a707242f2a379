# self-test logic on sky130hd, 50 MHz
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = selftest
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The SDC sets its port delays from the built clock tree, so we skip the stock repair after CTS and
# repeat it in the hook once the SDC has been read again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SELFTEST_SDC           = $(SDC_FILE)
