# POWER AT TYPICAL FROM THE ROUTED NETLIST'S ACTIVITY
source [file join [file dirname [info script]] routed.tcl]
read_vcd -scope $::env(WICA_SCOPE) $::env(WICA_VCD)
report_activity_annotation
report_power -digits 6
