# constraints again, clock propagated
set ::clock_tree_built 1
read_sdc $::env(TRIM_REG_SDC)
estimate_parasitics -placement

# both corners
repair_timing_helper
detailed_placement
check_placement -verbose
