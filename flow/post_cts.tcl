# timing repair after the tree, with the SDC read again
set ::clock_tree_built 1
source $::env(PIRO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Setup is repaired here as well as hold, although the slow corner can't close. The repair
# lifts the fast corner's setup slack from about 0.1 ns and costs two minutes and 76 buffers.
repair_timing_helper
detailed_placement
check_placement -verbose
