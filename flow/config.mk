# Jiaro engine on ihp-sg13g2, stock flow
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = jiaro_engine
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/jiaro_cosim.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/jiaro_*.sv)))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# SDC_FILE is unset once the tree is built, so the repair hook gets the path under its own name.
export JIARO_SDC = $(SDC_FILE)

# slow and fast repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Setup repair works through the worst 5 % of failing endpoints only. A design that misses by
# nanoseconds otherwise spends most of the run in repair_timing for a few picoseconds.
export TNS_END_PERCENT = 5

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in our own hook, once the SDC has set the port delays
# against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# fillers without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
