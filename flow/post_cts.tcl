# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
estimate_parasitics -placement
read_sdc $::env(WICA_SDC)

# Repair must not resize or rebuffer the tree, because comp_clk and sample are timed as data
# through its root.
set_dont_touch [get_nets {clk clknet_*}]
set_dont_touch [get_cells clkbuf_*]

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
