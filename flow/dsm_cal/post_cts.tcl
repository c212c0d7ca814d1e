set ::clock_tree_built 1
read_sdc $::env(DSM_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
