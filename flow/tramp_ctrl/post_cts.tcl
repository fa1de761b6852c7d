# Repair after the clock tree, with the port budgets taken from the built tree

set ::clock_tree_built 1
source $::env(TRAMP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
