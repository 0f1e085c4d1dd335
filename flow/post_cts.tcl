# Repair after the clock tree, with the SDC read again on propagated clocks
set ::clock_tree_built 1
source $::env(FUNDAX_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
