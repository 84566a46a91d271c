# After the clock tree: read the SDC again with the tree built, so the port budgets
# count from the mean clock arrival, then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
