channel_sine: 32 conversions of a -1 dBFS sine at 15/32 of the sample rate

.include ../spice/wica.spice
.include channel_rig.spice

* INPUT
* 0.802 V differential peak is -1 dBFS of 1.8 V peak-to-peak.
.param amplitude=0.401 fin=4.6875meg
Vinp inp_source 0 sin(0.6 {amplitude} {fin} 0 0 0)
Vinn inn_source 0 sin(0.6 {-amplitude} {fin} 0 0 0)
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

.csparam supply_vdda={vdd}
.csparam supply_vref={vref}
.csparam supply_vddd={vddd}

.control
save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid)
save v(xdut.clk_in) v(xdut.comp_clk) v(xdut.xcomp.sa_p) v(xdut.xcomp.sa_n) v(xdut.decision_in) v(xdut.sample)
save i(vvdda) i(vvref) i(vvddd)
tran 100p 3.32u

* power over 30 whole frames
* vddd feeds the kit buffers between the controller and the analog blocks.
meas tran current_vdda avg i(vvdda) from=0.3u to=3.3u
meas tran current_vref avg i(vvref) from=0.3u to=3.3u
meas tran current_vddd avg i(vvddd) from=0.3u to=3.3u
let power = -(current_vdda*supply_vdda + current_vref*supply_vref + current_vddd*supply_vddd)*1e6
echo "power_uw = $&power"

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid) v(xdut.clk_in) v(xdut.comp_clk) v(xdut.xcomp.sa_p) v(xdut.xcomp.sa_n) v(xdut.decision_in) v(xdut.sample)
.endc
.end
