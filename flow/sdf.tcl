# DELAYS OF THE ROUTED NETLIST AT TYPICAL
source [file join [file dirname [info script]] routed_typical.tcl]
write_sdf -divider / -include_typ -digits 4 $::env(WICA_SDF)
