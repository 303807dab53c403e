# Calibration sequencer through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = cal_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cal_seq.sv
export SDC_FILE = $(DESIGN_DIR)/cal_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# Pin access on Metal2 is what holds up detailed routing. Padding and a lower
# density took about a third off its time.
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break Metal1 rules, so the rows get plain fillers. They are placed
# ahead of detailed routing, which then sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill_rows.tcl

export OR_SEED = 1
