# atrip_ctrl on sg13g2_stdcell through the stock OpenROAD flow

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ATRIP_ROOT := $(abspath $(FLOW_DESIGN_DIR)..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = atrip_ctrl
export DESIGN_NICKNAME = atrip
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ATRIP_ROOT)/rtl/atrip_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc

# Repair at both ends of the kit. The platform's own Liberty is an older
# revision, so the flow reads the same files as the timing check afterwards.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl

# Decap cells inserted as fill after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
