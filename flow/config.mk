# ------------------------------------------------------------------------------
# config.mk: stock ORFS configuration of the logic
# ------------------------------------------------------------------------------

export PAPRIKA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export PAPRIKA_RTL  := $(abspath $(PAPRIKA_FLOW)/../rtl)
export PAPRIKA_SDC  := $(PAPRIKA_FLOW)/constraint.sdc

# Design
export DESIGN_NAME        = paprika_logic
export DESIGN_NICKNAME    = paprika_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(PAPRIKA_RTL)/*.sv))
export SDC_FILE           = $(PAPRIKA_SDC)
export SYNTH_HDL_FRONTEND = slang

# Corners, both repaired at once
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, which slows detailed routing
# about threefold.
export MAKE_TRACKS        = $(PAPRIKA_FLOW)/tracks.tcl

# Clock tree and repair. The Liberty fanout limit of 8 holds on the tree
# too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05

# Port delays count from the built tree's mean clock arrival, so timing is
# repaired after the constraints are read again on the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PAPRIKA_FLOW)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(PAPRIKA_FLOW)/constraints.tcl

# Routing and fill, without decap cells
export FASTROUTE_TCL = $(PAPRIKA_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
