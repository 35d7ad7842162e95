export DESIGN_NAME     = gamlock_logic
export DESIGN_NICKNAME = gamlock_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(GAMLOCK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GAMLOCK_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# A sparse core, because the detailed router spends its time on Metal2 spacing
# around the cells' pins: at 40% utilisation the flow took 35% more CPU.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.40

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree's own buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid and gave nine times the pin access
# patterns, so the tracks follow the cells' own pitches.
export MAKE_TRACKS   = $(GAMLOCK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GAMLOCK_ROOT)/flow/fastroute.tcl

# FILL
# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
