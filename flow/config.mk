COMBINER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COMBINER_ROOT := $(abspath $(COMBINER_FLOW)/..)

export DESIGN_NAME = combiner
export DESIGN_NICKNAME = combiner
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COMBINER_ROOT)/rtl/combiner.sv
export SDC_FILE = $(COMBINER_FLOW)/combiner.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, with hold margin for the step from estimated to extracted parasitics
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# clock tree within the fanout limit of 8, its names then cleared of the port's brackets
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(COMBINER_FLOW)/post_cts.tcl

# the platform's tracks miss the cells' grid, so the tracks and the layer adjustment are set here
export MAKE_TRACKS = $(COMBINER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(COMBINER_FLOW)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
