here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = eskar_ctrl
export DESIGN_NICKNAME = eskar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../rtl/eskar_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/eskar_ctrl.sdc

# The flow erases SDC_FILE before clock tree synthesis, so the post-CTS hook
# finds the constraints under this name.
export CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(here)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# Repair waits for the post-CTS hook, which reads the SDC again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(here)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
