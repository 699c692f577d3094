# the ripple clocks stop the tree builder, so the constraints are read again with them once the tree is built
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper
detailed_placement
