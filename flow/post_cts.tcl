# the constraints are read again with the tree built, so that port paths count its latency
set ::clock_tree_built 1
read_sdc $::env(FOYVANE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
