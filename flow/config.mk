FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = anotherm_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/anotherm_ctrl.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends; the platform supplies SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fillers, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the platform's tracks miss the cells' grid, which slows pin access and routing
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl
