# Timing repair after the clock tree

# Read the constraints again with the built tree
set ::clock_tree_built 1
source $::env(ENGINE_SDC)

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
