# read the constraints again on the built tree, then repair
set ::clock_tree_built 1
source $::env(FESCA_SDC)
repair_timing_helper
detailed_placement
