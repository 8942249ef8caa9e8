current_design wica_ctrl

# CLOCK
set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set sequencer_inputs [get_ports {rst_n request test_mode scan_en scan_in}]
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

# COMPARATOR CLOCK
# comp_clk is bounded from the clock port itself, through the tree and the gates, and each edge of
# the clock gets its own bound: D7 fires from fire_d7 after a rising edge, D6 to D0 from the fire
# gate after a falling edge. No decision can change before comp_clk rises, so the earliest rise
# after a rising edge is also the decision's earliest change.
set comp_clk_rise 1.4
set comp_clk_fall 1.3
set comp_clk_early 0.3

set_output_delay -clock clk 0.0 [get_ports comp_clk]
set_max_delay $comp_clk_rise -rise_from [get_clocks clk] -to [get_ports comp_clk]
set_max_delay $comp_clk_fall -fall_from [get_clocks clk] -to [get_ports comp_clk]
set_min_delay 0.0 -to [get_ports comp_clk]
set_min_delay $comp_clk_early -rise_from [get_clocks clk] -rise_to [get_ports comp_clk]

# reset_sync only masks the fire gate, and it rises while the gate is shut.
set_false_path -from [get_cells reset_sync*] -to [get_ports comp_clk]

# DECISION
# The comparator may take 6 ns at 0.55 V common mode for D7, and it takes 1.8 ns with its latch
# and wiring for D6 to D0. Both budgets count from the clock port, as comp_clk does.
set_input_delay -clock clk -max [expr {$comp_clk_rise + 6.0}] [get_ports decision]
set_input_delay -clock clk -min $comp_clk_early [get_ports decision] -add_delay
set_input_delay -clock clk -clock_fall -max [expr {$comp_clk_fall + 1.8}] [get_ports decision] -add_delay

# DAC controls and sample must be out within 1.5 ns of their edge. The largest DAC step settles
# to 0.25 LSB in about 2.1 ns (0.024 LSB at 3 ns on the cdac bench), which leaves it 2.5 ns
# before the comparator fires half a cycle later.
set_output_delay {*}$outside -max [expr {$clk_period - 1.5}] [get_ports {ctl_p[*] ctl_n[*]}]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 1.5}] [get_ports sample]
set_output_delay {*}$outside -max 2.0 $word_outputs
set_output_delay {*}$outside -min 0.0 [concat $dac_outputs $word_outputs]
