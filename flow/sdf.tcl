# DELAYS OF THE ROUTED NETLIST AT TYPICAL
read_liberty $::env(WICA_LIB)
read_db $::env(WICA_RESULTS)/6_final.odb
read_spef $::env(WICA_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(WICA_SDC)
set_propagated_clock [all_clocks]
write_sdf -divider / -include_typ -digits 4 $::env(WICA_SDF)
