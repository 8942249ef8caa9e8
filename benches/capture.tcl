# COMMITTED ROUTED VIEWS, ONE LIBERTY
read_lef $::env(WICA_TECH_LEF)
read_lef $::env(WICA_CELL_LEF)
read_liberty $::env(WICA_LIB)
read_verilog $::env(WICA_NETLIST)
link_design wica_ctrl
read_sdf $::env(WICA_SDF)

# CLOCK AND DERATE AS THE FLOW TIMES THEM
create_clock -name clk -period 8.333 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# The decision is launched at the clock port's edge, so each path's slack gives the time by which
# it must reach the port ahead of the capturing edge there.
set_input_delay 0 -clock clk [get_ports decision]
report_checks -from [get_ports decision] -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 3
