# Trim search through the stock ORFS flow for ihp-sg13g2, 100 MHz
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners that the slacks are judged at
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Liberty's fanout limit of 8 binds the clock tree too, at its root as well as its leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The platform's tracks miss the cells' grid, so tracks of our own and a lighter layer adjustment
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
