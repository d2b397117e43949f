# Port budgets are set again against the built tree before timing repair.
set ::clock_tree_built 1
source $::env(CUNIS_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
