export DESIGN_NAME = cal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/cal_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(abspath $(DESIGN_DIR)/constraint.sdc)

# repair at both corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# tracks on the cell grid, since the platform's own miss it and slow detailed routing
export MAKE_TRACKS = $(abspath $(DESIGN_DIR)/tracks.tcl)

# global routing capacity
export FASTROUTE_TCL = $(abspath $(DESIGN_DIR)/fastroute.tcl)

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decaps stay out of the fill because it is placed after detailed routing, and their
# metal1 reaches past the rails
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
