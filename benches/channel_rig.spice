* SIMULATOR OPTIONS
* XSPICE sets the truncation-error tolerance to 1 with the controller in d_cosim. Keep it: xtrtol=7
* halved the run time but moved one DC code at ff_cold, past the code-error limit.
.options method=gear reltol=2e-3 rshunt=1e12

* SUPPLIES
* Square ripple in series with vdda and vddd, zero unless a bench sets its size and period.
.param ripple=0 ripple_period=369n
Vripple_vdda vdda_source vdda_dc pulse({-ripple/2} {ripple/2} 10n 1n 1n {ripple_period/2-1n} {ripple_period})
Vvdda vdda_dc 0 {vdd}
Rvdda vdda_source vdda_feed 0.5
Lvdda vdda_feed vdda 1n
Vripple_vddd vddd_source vddd_dc pulse({-ripple/2} {ripple/2} 10n 1n 1n {ripple_period/2-1n} {ripple_period})
Vvddd vddd_dc 0 {vddd}
Rvddd vddd_source vddd_feed 0.5
Lvddd vddd_feed vddd 1n
Vvref vref_source 0 {vref}
Rvref vref_source vref_feed 0.5
Lvref vref_feed vref 1n

* CLOCK AND RESET
.param period=8.3333333n
Vclk clk_source 0 pulse(0 {vddd} 2n 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {2n+5.5*period} 0 {2n+5.5*period+100p} {vddd})
Rrst rst_source rst_n 50

* CHANNEL
Xdut vinp vinn vref clk rst_n request test_mode scan_en scan_in scan_out dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid vdda 0 vddd 0 wica

* OUTPUT LOADS
Cload_dout7 dout7 0 10f
Cload_dout6 dout6 0 10f
Cload_dout5 dout5 0 10f
Cload_dout4 dout4 0 10f
Cload_dout3 dout3 0 10f
Cload_dout2 dout2 0 10f
Cload_dout1 dout1 0 10f
Cload_dout0 dout0 0 10f
Cload_valid dout_valid 0 10f
Cload_scan scan_out 0 10f
