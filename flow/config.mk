export DESIGN_NAME     = txpll_logic
export DESIGN_NICKNAME = txpll_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/txpll_logic.sdc

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.50

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# KIT TRAPS
# Liberty's fanout limit of 8 binds the clock tree too, and the platform's tracks miss the cells' grid.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(PROJECT_DIR)/flow/fastroute.tcl

# Decaps are clean on this kit only when placed before detailed routing, so fill takes the fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
