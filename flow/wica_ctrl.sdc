current_design wica_ctrl

# CLOCK
set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set sequencer_inputs [get_ports {rst_n test_mode scan_en scan_in}]
set dac_outputs [get_ports {ctl_p[*] ctl_n[*] sample}]
set word_outputs [get_ports {dout[*] dout_valid scan_out}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $sequencer_inputs [get_ports decision]]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, because the sequencer that drives
# the inputs and reads the word follows this tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 2.0 $sequencer_inputs
set_input_delay {*}$outside -min 0.3 $sequencer_inputs

# D7 fires from a register at the rising edge and may take 6 ns at 0.55 V common mode, after
# at most 1.0 ns of comp_clk. It is also the earliest change of decision after a rising edge.
set_input_delay {*}$outside -max 7.0 [get_ports decision]
set_input_delay {*}$outside -min 0.3 [get_ports decision] -add_delay

# D6 to D0 fire at the falling edge of the clock port itself (through comp_clk, 1.0 ns), and the
# comparator, its latch and the wiring take 1.8 ns.
set_input_delay -clock clk -clock_fall -max 2.8 [get_ports decision] -add_delay

# DAC controls and sample must be out within 1.5 ns of their edge. The largest DAC step settles
# to 0.25 LSB in about 2.1 ns (0.024 LSB at 3 ns on the cdac bench), which leaves it 2.5 ns
# before the comparator fires half a cycle later.
set_output_delay {*}$outside -max [expr {$clk_period - 1.5}] [get_ports {ctl_p[*] ctl_n[*]}]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 1.5}] [get_ports sample]
set_output_delay {*}$outside -max 2.0 $word_outputs
set_output_delay {*}$outside -min 0.0 [concat $dac_outputs $word_outputs]

# comp_clk follows both clock edges (D7 fires at the rising edge, D6 to D0 at the falling edge),
# so it is bounded from whichever edge launched it instead of getting the budget of one edge.
# Its output delay of zero only marks the port as constrained.
set_output_delay {*}$outside 0.0 [get_ports comp_clk]
set_max_delay 1.0 -ignore_clock_latency -to [get_ports comp_clk]
set_min_delay 0.0 -to [get_ports comp_clk]
