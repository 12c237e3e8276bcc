# DESIGN
export DESIGN_NAME = iqcal
export DESIGN_NICKNAME = iqcal
export PLATFORM = ihp-sg13g2

ROWIQTRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(ROWIQTRIM_FLOW)/../rtl/iqcal.sv)
export SDC_FILE = $(ROWIQTRIM_FLOW)/iqcal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cell grid, which the platform's pitches miss
export MAKE_TRACKS = $(ROWIQTRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ROWIQTRIM_FLOW)/fastroute.tcl

# Fill goes in after detailed routing, which never checks it, so it holds no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
