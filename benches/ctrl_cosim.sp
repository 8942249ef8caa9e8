wica_ctrl in d_cosim, smoke test with a behavioural comparator

.param period={1u/120} vin_lsb=37.3

* SOURCES
Vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50
Cclk clk 0 10f
Vrst rst_src 0 pwl(0 0 {4*period} 0 {4*period+100p} {vdd})
Rrst rst_src rst_n 200
Cmode mode 0 10f
Rmode mode 0 200

* BRIDGES TO THE LOGIC
Ain [clk rst_n mode mode mode rst_n] [d_clk d_rst d_test d_scan_en d_scan_in d_request] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* CONTROLLER
Actrl [d_clk d_rst d_decision d_test d_scan_en d_scan_in d_request]
+ [d_sample d_comp_clk d_p0 d_p1 d_p2 d_p3 d_p4 d_p5 d_p6 d_p7 d_p8 d_p9 d_p10 d_p11 d_p12 d_p13
+ d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7 d_n8 d_n9 d_n10 d_n11 d_n12 d_n13
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid d_scan_out] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wica_ctrl_cosim.vvp"] delay=50p

* BRIDGES TO THE ANALOG SIDE
Aout [d_sample d_comp_clk d_p1 d_p2 d_p3 d_p4 d_p5 d_p6 d_p7 d_p8 d_p9 d_p10 d_p11 d_p12 d_p13
+ d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7 d_n8 d_n9 d_n10 d_n11 d_n12 d_n13
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid]
+ [sample comp_clk p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout_valid] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* COMPARATOR STAND-IN
* The top-plate difference in LSB, from the DAC controls. A control low puts its half at vref.
Btop top 0 v = {vin_lsb}
+ + 1*(1-v(p1)/{vdd}) + 1*(2-v(p2)/{vdd}-v(p3)/{vdd}) + 2*(2-v(p4)/{vdd}-v(p5)/{vdd})
+ + 4*(2-v(p6)/{vdd}-v(p7)/{vdd}) + 8*(2-v(p8)/{vdd}-v(p9)/{vdd}) + 16*(2-v(p10)/{vdd}-v(p11)/{vdd})
+ + 32*(2-v(p12)/{vdd}-v(p13)/{vdd})
+ - 1*(1-v(n1)/{vdd}) - 1*(2-v(n2)/{vdd}-v(n3)/{vdd}) - 2*(2-v(n4)/{vdd}-v(n5)/{vdd})
+ - 4*(2-v(n6)/{vdd}-v(n7)/{vdd}) - 8*(2-v(n8)/{vdd}-v(n9)/{vdd}) - 16*(2-v(n10)/{vdd}-v(n11)/{vdd})
+ - 32*(2-v(n12)/{vdd}-v(n13)/{vdd})
Atop [top] [d_above] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=50p fall_delay=50p)
Alatch d_above d_comp_clk null null d_decision d_decision_b latch
.model latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n)

.tran 20p 2u
.save v(dout_valid) v(sample) v(comp_clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* FIGURES
.meas tran valid_area integ v(dout_valid) from=0 to=2u
.meas tran valid_pulses param='floor(valid_area / (vdd * period) + 0.5)'
.meas tran first_sample when v(sample)='vdd/2' rise=1
.meas tran first_valid when v(dout_valid)='vdd/2' rise=1
.meas tran first_sample_ns param='first_sample * 1e9'
.meas tran first_valid_ns param='first_valid * 1e9'
.meas tran bit0 find v(dout0) when v(dout_valid)='vdd/2' fall=2
.meas tran bit1 find v(dout1) when v(dout_valid)='vdd/2' fall=2
.meas tran bit2 find v(dout2) when v(dout_valid)='vdd/2' fall=2
.meas tran bit3 find v(dout3) when v(dout_valid)='vdd/2' fall=2
.meas tran bit4 find v(dout4) when v(dout_valid)='vdd/2' fall=2
.meas tran bit5 find v(dout5) when v(dout_valid)='vdd/2' fall=2
.meas tran bit6 find v(dout6) when v(dout_valid)='vdd/2' fall=2
.meas tran bit7 find v(dout7) when v(dout_valid)='vdd/2' fall=2
.meas tran code param='floor((bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5 + 64*bit6 + 128*bit7) / vdd + 0.5)'

.end
