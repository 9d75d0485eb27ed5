FINDER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FINDER_ROOT := $(abspath $(FINDER_FLOW)/../..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = finder
export DESIGN_NICKNAME = finder
export VERILOG_FILES = $(FINDER_ROOT)/rtl/finder.sv
export SDC_FILE = $(FINDER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# ORFS maps every adder to a Kogge-Stone tree unless SYNTH_OPERATIONS_ARGS is set. A 250 ns
# period needs no fast carry, and yosys's own adders save about 500 um2. -booth only touches
# multipliers, and the finder has none.
export SYNTH_OPERATIONS_ARGS = -booth

# LIBRARIES
# The kit's own Liberty, so that the flow repairs against the views that the slack is judged on.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# FLOORPLAN
# 85 % is about the most that places: at 88 % the placer's padded utilisation passes 100 %
# (GPL-0301). Clock buffers and hold buffers raise it to about 92 % by the end.
export CORE_UTILIZATION = 85
export PLACE_DENSITY = 0.90
export MAKE_TRACKS = $(FINDER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FINDER_FLOW)/fastroute.tcl

# CLOCK TREE AND REPAIR
# Liberty allows a fanout of 8, on the clock tree too. In normal operation only the branch to the
# drive generator, the start synchroniser and the two clock gates switches, so the tree is built
# of small buffers, and the stock padding of that branch to the gates' delay (a chain of large
# delay buffers at 4 MHz) and its dummy loads are turned off. CTS_ARGS replaces the arguments
# that ORFS would build from the other CTS variables.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -buf_list {$(CTS_BUF_LIST)} -root_buf sg13g2_buf_2 -no_insertion_delay -dont_use_dummy_load
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FINDER_FLOW)/post_cts.tcl
export FINDER_SDC = $(FINDER_FLOW)/constraint.sdc

# FILL
# Decap cells are left out, and the fillers go in before detailed routing.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FINDER_FLOW)/fill.tcl
