channel_ripple: 16 conversions of a fixed input with square ripple on vdda and vddd

.include ../spice/wica.spice
.include channel_rig.spice

* RIPPLE
* 20 mV peak-to-peak at 2.71 MHz, no simple ratio of 10 MHz or 120 MHz
.param ripple=20m ripple_period=369n

* INPUT
* 37.5 LSB differential, the middle of code 165
.param differential=0.26367
Vinp inp_source 0 {0.6+differential/2}
Vinn inn_source 0 {0.6-differential/2}
Rinp inp_source vinp 200
Rinn inn_source vinn 200

* MODE PINS
* The sequencer asks for every frame, so the channel converts at 10 MS/s.
Vrequest request_source 0 {vddd}
Rrequest request_source request 50
Vtest test_source 0 0
Rtest test_source test_mode 50
Vscan_en scan_en_source 0 0
Rscan_en scan_en_source scan_en 50
Vscan_in scan_in_source 0 0
Rscan_in scan_in_source scan_in 50

.control
save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid)
save v(xdut.clk_in) v(xdut.comp_clk) v(xdut.xcomp.sa_p) v(xdut.xcomp.sa_n) v(xdut.decision_in)
tran 100p 1.78u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid) v(xdut.clk_in) v(xdut.comp_clk) v(xdut.xcomp.sa_p) v(xdut.xcomp.sa_n) v(xdut.decision_in)
.endc
.end
