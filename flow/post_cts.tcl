# Timing repair after the clock tree

# Read the SDC again so that port delays follow the built tree
set ::clock_tree_built 1
source $::env(EURILO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
