# ip_logic through the stock OpenROAD flow on ihp-sg13g2; benches/flow.py runs it with WORK_HOME = build/flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = ip_logic
export DESIGN_NICKNAME = ip_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ip_logic.sv
export SDC_FILE           = $(FLOW_DIR)/ip_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES ?= 2
