export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export FLOW_SOURCES := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/trim_search.sv)
export SDC_FILE = $(abspath $(FLOW_SOURCES)/trim_search.sdc)
export SYNTH_HDL_FRONTEND = slang

export KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, for a third of the routing time
export MAKE_TRACKS = $(abspath $(FLOW_SOURCES)/tracks.tcl)
export FASTROUTE_TCL = $(abspath $(FLOW_SOURCES)/fastroute.tcl)

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
