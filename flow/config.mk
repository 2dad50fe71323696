# VIBFA logic top on the stock flow, ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = vibfa_logic
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(addprefix $(FLOW_DIR)/../rtl/,vibfa_logic.sv vibfa_calibration.sv vibfa_clock_gate.sv vibfa_encoder.sv))
export SDC_FILE = $(FLOW_DIR)/vibfa_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair aims 50 ps above zero, because timing after the final
# extraction can differ from the repair's estimate by tens of ps.
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# A free site either side of every cell. The cells' pins take vias only, and
# pin access works out abutting cells together, so it runs about twice as fast.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# The Liberty fanout limit of 8 holds on the clock tree too. CTS would balance
# the registers on CLK against those behind the calibration's clock gate with
# a chain of delay buffers ahead of the encoder, which toggle at every clock
# and put CODE 0.35 ns later. The paths between the two branches (the engine's
# reset and enable, its progress flags and the comparator words into the
# search) are timed as any other, and hold repair serves them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# Tracks on the cells' grid and a 0.3 layer adjustment, because the platform's
# tracks miss the grid and slow the router down.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Routing layers
# Signals stay on Metal2 and Metal3, which leaves Metal4 and above to the
# converter's top level. The global route put under 2% of its wire on Metal4
# and none on Metal5, and every layer taken out of the detailed router's grid
# saves about a quarter of its CPU.
export MAX_ROUTING_LAYER = Metal3

# No decap cells, which are not clean when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed routing
# Global routing has already computed the pin access points and kept them in
# the database, so the router reuses them rather than spending a minute of CPU
# on a second pass.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
