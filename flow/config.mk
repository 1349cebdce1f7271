FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM = ihp-sg13g2

# Global placement of this block took 37 s on 8 threads and 0.2 s on 2.
export NUM_CORES = 2

# the gates of `make logic`, which the transistor-level benches simulate too
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/column_logic.v
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# the flow unsets SDC_FILE before the clock tree step
export COLUMN_LOGIC_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export PRE_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/plain_names.tcl
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# clock tree
# Only the code latch's gated clock gets a tree, since its ten latches exceed the
# fanout of 8. The clk port drives its two clock gates directly. Latency balancing
# is off, because its delay buffers sat on the free-running clock.
export CTS_ARGS = -clk_nets code_store_gate -sink_clustering_enable -sink_clustering_size 8 \
	-distance_between_buffers 100 -repair_clock_nets -no_insertion_delay -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/fill.tcl
export OR_SEED = 4207

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
