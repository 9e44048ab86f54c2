# timing repair after the tree, with the SDC read again
set ::clock_tree_built 1
source $::env(PIRO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# setup and hold, both corners
repair_timing_helper
detailed_placement
check_placement -verbose
