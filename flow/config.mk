# Stock OpenROAD flow for the test sequencer on ihp-sg13g2
flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = test_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)../rtl/test_sequencer.sv
export SDC_FILE = $(flow_dir)constraint.sdc

# both corners repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too. At 100 um the die is too small for any
# buffer between the root and the 16 cluster buffers, so the root drove 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# tracks on the cells' grid
export MAKE_TRACKS = $(flow_dir)make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
