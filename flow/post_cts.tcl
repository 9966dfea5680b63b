# ------------------------------------------------------------------------------
# post_cts.tcl: timing repair once the clock tree is built
# ------------------------------------------------------------------------------

source $::env(PAPRIKA_FLOW)/constraints.tcl

repair_timing_helper
detailed_placement
check_placement -verbose
