# Murdac logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = murdac_select
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/murdac_select.sv
export SDC_FILE = $(FLOW_DIR)/murdac_select.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Keep the pins 4 um off the core
# A met4 strap that falls on the core's edge leaves the met3 pins beside it no
# room, and the detailed router then took 7.5 minutes over nine spacing errors.
export CORE_MARGIN = 4

# Repair at both corners
# The slow view is the kit's at ss_cold's temperature, 20 mV under its 1.62 V.
# The fast view at -40 C is the kit's fastest at 1.95 V, faster than its 100 C
# view, and no view exists at ff_hot's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree against the port budgets it sets
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MURDAC_SDC = $(FLOW_DIR)/murdac_select.sdc
