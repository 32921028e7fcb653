# Read the constraints again with the tree in place, so that the port budgets count from the
# registers' mean clock arrival, and only then repair setup and hold.
set ::clock_tree_built 1
source $::env(SAVREL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
