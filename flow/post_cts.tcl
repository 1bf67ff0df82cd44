# Repair after the clock tree

# Read the SDC again with the tree marked as built
set ::clock_tree_built 1
source $::env(LISTUNE_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
