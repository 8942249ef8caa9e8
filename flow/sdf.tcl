# DELAYS OF THE ROUTED NETLIST WITH ONE LIBERTY
source [file join [file dirname [info script]] routed.tcl]
write_sdf -divider / -include_typ -digits 4 $::env(WICA_SDF)
