export DESIGN_NAME     = lirmac_trimseq
export DESIGN_NICKNAME = lirmac_trimseq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LIRMAC_ROOT)/rtl/lirmac_trimseq.sv
export SDC_FILE           = $(LIRMAC_ROOT)/flow/lirmac_trimseq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS AND REPAIR
# The flow repairs both corners; the margins cover the 5 % derate that the
# sign-off timing adds.
export CORNERS           = slow fast
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN  = 0.08

# CLOCK TREE
# Liberty limits fanout to 8, and that binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid; these follow it.
export MAKE_TRACKS   = $(LIRMAC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LIRMAC_ROOT)/flow/fastroute.tcl
export OR_SEED       = 7

# No decap cells: they are not clean before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
