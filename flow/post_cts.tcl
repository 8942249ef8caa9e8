# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
estimate_parasitics -placement
read_sdc $::env(WICA_SDC)

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
