# ------------------------------------------------------------------------------
# timing.tcl: one corner's slack on the routed logic
# ------------------------------------------------------------------------------

read_liberty $::env(TIMING_LIB)
read_db      $::env(TIMING_ODB)

# The constraints read the mean clock arrival from the extracted tree, and
# their port loads reach the timer only through a SPEF read after them, so
# the parasitics are read on both sides of the SDC.
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Report
check_setup -verbose
puts "corner $::env(TIMING_CORNER)"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
