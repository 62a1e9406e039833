# REPAIR ON THE BUILT TREE
# The stock step repairs before the clock is propagated; the constraints are read again with the tree in place.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(CAL_ROOT)/flow/pad_ties.tcl
detailed_placement
check_placement -verbose
