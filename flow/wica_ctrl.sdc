current_design wica_ctrl

# CLOCK
set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ELECTRICALS
set inputs [get_ports {rst_n decision test_mode scan_en scan_in}]
set dac_outputs [get_ports {ctl_p[*] ctl_n[*]}]
set word_outputs [get_ports {dout[*] dout_valid scan_out}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, because the sequencer that drives
# the inputs and reads the word, and the DAC and comparator timing, all follow this tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The sequencer launches rst_n, test_mode, scan_en and scan_in from its own registers.
set_input_delay {*}$outside -max 2.0 [get_ports {rst_n test_mode scan_en scan_in}]
set_input_delay {*}$outside -min 0.3 [get_ports {rst_n test_mode scan_en scan_in}]

# decision follows comp_clk: D6 to D0 fire at the falling edge (comparator and latch 1.5 ns,
# comp_clk and wiring 1.0 ns). The earliest change is D7, fired at the rising edge, at least
# comp_clk's own delay and the fastest resolution after it.
set_input_delay {*}$outside -clock_fall -max 2.5 [get_ports decision]
set_input_delay {*}$outside -min 0.3 [get_ports decision] -add_delay

# DAC controls must be out within 1.0 ns so that the largest step settles before the
# comparator fires at the falling edge; sample, launched at the falling edge, gets the same.
set_output_delay {*}$outside -max [expr {$clk_period - 1.0}] $dac_outputs
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 1.0}] [get_ports sample]
set_output_delay {*}$outside -max 2.0 $word_outputs
set_output_delay {*}$outside -min 0.0 [concat $dac_outputs $word_outputs [get_ports sample]] -add_delay

# comp_clk follows both clock edges (D7 fires at the rising edge, D6 to D0 at the falling edge),
# so it is bounded from whichever edge launched it instead of getting the budget of one edge.
# Its output delay of zero only marks the port as constrained.
set_output_delay {*}$outside 0.0 [get_ports comp_clk]
set_max_delay 1.0 -ignore_clock_latency -to [get_ports comp_clk]
set_min_delay 0.0 -to [get_ports comp_clk]
