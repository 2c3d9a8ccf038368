# env_if on the stock ORFS flow, ihp-sg13g2; read by flow/run_flow.sh
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = env_if
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/env_if.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The ports meet cells inside the IP, so the flow's port buffers are left out
export DONT_BUFFER_PORTS = 1

# Floorplan and placement
# The phase table's 128 flip-flops, its two read multiplexers and the hold cells fill about half
# of this core. The 160 um core at a density of 0.65 routed clean as well, but took 1.7 times as
# long in the detailed router.
export DIE_AREA = 0 0 220 220
export CORE_AREA = 20 20 200 200
export PLACE_DENSITY = 0.55

# The kit's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and less demand on the global router
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
