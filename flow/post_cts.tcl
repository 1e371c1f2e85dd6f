# Timing repair against the built tree

# The SDC places the port delays at the mean clock arrival once the tree exists.
set ::clock_tree_built 1
source $::env(GRISEL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
