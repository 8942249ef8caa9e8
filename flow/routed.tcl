# ROUTED DESIGN WITH ONE LIBERTY
read_liberty $::env(WICA_LIB)
read_db $::env(WICA_RESULTS)/6_final.odb
read_spef $::env(WICA_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(WICA_SDC)
set_propagated_clock [all_clocks]
