# DWA logic on the stock flow
DWA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DWA_ROOT := $(abspath $(DWA_FLOW_DIR)/../..)

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE = $(DWA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid and a lighter layer adjustment
export MAKE_TRACKS = $(DWA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DWA_FLOW_DIR)/fastroute.tcl

# Fill without decap cells, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the clock waveform through global routing
export POST_GLOBAL_ROUTE_TCL = $(DWA_FLOW_DIR)/restore_clock.tcl
