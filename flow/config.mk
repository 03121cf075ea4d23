FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/ctrl.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(FLOW_CONFIG_DIR)/tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# The platform's fill list also holds decap cells. They are left out, because placed after routing they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
