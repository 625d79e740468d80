# ORFS design configuration of the trim logic; run_flow.sh sets YERSUB_ROOT

export DESIGN_NAME = osc_trim
export DESIGN_NICKNAME = osc_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(YERSUB_ROOT)/rtl/osc_trim.sv
export SDC_FILE = $(YERSUB_ROOT)/flow/osc_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# osc runs on after done into the clock gate alone, so its buffers are the smallest the kit has
export CTS_BUF_LIST = sg13g2_buf_1

# The platform's tracks miss the cells' grid, which slows detailed routing about threefold
export MAKE_TRACKS = $(YERSUB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(YERSUB_ROOT)/flow/fastroute.tcl
