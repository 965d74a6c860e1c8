# Repair after the clock tree

# Read the constraints again, so port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# repair both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
