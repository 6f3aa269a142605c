# Port delays against the built tree, then the repair that the stock step skipped
set ::clock_tree_built 1
source $::env(OFFSET_TRIM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
