# Trim register in the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_reg.sdc
export PLATFORM_TCL = $(FLOW_DIR)/timing.tcl

# The SDC sets its period through a variable, which the platform's scan for
# the period misses.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# repair and report at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

# The stock power grid needs a core of about 55 um for its TopMetal straps,
# so the grid sets the floorplan and not the few cells.
export DIE_AREA = 0 0 92.16 92.61
export CORE_AREA = 17.28 17.01 74.88 75.6
export PLACE_DENSITY = 0.60

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed before detailed routing break it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
