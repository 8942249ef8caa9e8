# ONE TREE BUFFER
# The tree step builds a root and a level of leaf buffers even for the two sinks of the free clock,
# so each leaf buffer is removed and its sinks are joined to the root's net.
set block [ord::get_db_block]
set leaves {}
foreach inst [$block getInsts] {
    if {[string match clkbuf_* [$inst getName]] && [[[$inst findITerm A] getNet] getName] ne "clk"} {
        lappend leaves $inst
    }
}
foreach inst $leaves {
    set root_net [[$inst findITerm A] getNet]
    set leaf_net [[$inst findITerm X] getNet]
    set sinks {}
    foreach iterm [$leaf_net getITerms] {
        if {[[$iterm getInst] getName] ne [$inst getName]} { lappend sinks $iterm }
    }
    foreach iterm $sinks {
        $iterm disconnect
        $iterm connect $root_net
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $leaf_net
}
puts "clock tree leaf buffers removed: [llength $leaves]"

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
