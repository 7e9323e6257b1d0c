# kulta_ctrl on the stock flow

export DESIGN_NAME = kulta_ctrl
export DESIGN_NICKNAME = kulta_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KULTA_ROOT)/rtl/kulta_ctrl.sv
export SDC_FILE = $(KULTA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# The kit's Liberty limits fanout to 8, and that binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's tracks miss the cells' grid, which slows routing.
export MAKE_TRACKS = $(KULTA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(KULTA_ROOT)/flow/fastroute.tcl

# Fill
# No decap cells: placed before detailed routing, the fillers alone are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
