# Trim register in the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_reg.sdc
export PLATFORM_TCL = $(FLOW_DIR)/timing.tcl

# The platform reads the period from the SDC's text, where it would find the
# variable's name, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# repair and report at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# repair hold to 0.1 ns, so the routed slack stays positive
export HOLD_SLACK_MARGIN = 0.1

# worst slack of each corner for herlume/flow_report.py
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

# fill without decap cells, as signoff's notes on ihp-sg13g2 advise
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
