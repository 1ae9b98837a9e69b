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
# Liberty's fanout limit of 8 holds on clock nets too. CTS would otherwise delay the
# free-running registers to match the trees behind the clock gates, and that latency
# comes straight out of the analog outputs' budget, so no delay buffers are inserted.
# A tree of sg13g2_buf_2 and sg13g2_buf_4 misses tctrl at slow by 0.13 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay -buf_list {sg13g2_buf_4 sg13g2_buf_8} \
  -root_buf sg13g2_buf_8 -sink_clustering_buffer sg13g2_buf_4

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
