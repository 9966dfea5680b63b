# ------------------------------------------------------------------------------
# constraints.tcl: constraints read again once the tree is built
# ------------------------------------------------------------------------------

# write_sdc keeps no timing derate, so every stage that repairs timing reads
# the SDC again, and the port delays move to the built tree's mean arrival.
set ::clock_tree_built 1
source $::env(PAPRIKA_SDC)
estimate_parasitics -placement
