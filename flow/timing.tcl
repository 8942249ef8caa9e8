# ONE CORNER LOADED
read_liberty $::env(WICA_LIB)
read_db $::env(WICA_RESULTS)/6_final.odb
read_spef $::env(WICA_RESULTS)/6_final.spef

# The derates are set first, so that the port budgets measure the clock arrival with them.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
read_sdc $::env(WICA_SDC)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {[info exists ::env(WICA_ANTENNA)]} {
    check_antennas -verbose
}
