channel_rate: a fixed input converted on request, two frames at 5 MS/s and two at 1 MS/s

.include ../spice/wica.spice
.include channel_rig.spice

* INPUT
* -41.5 LSB differential, the middle of code 86
.param differential=-0.29180
Vinp inp_source 0 {0.6+differential/2}
Vinn inn_source 0 {0.6-differential/2}
Rinp inp_source vinp 200
Rinn inn_source vinn 200

* REQUEST
* One-cycle pulses over the parked cycle before cycles 0 at edges 8 and 32 (every second frame),
* then 56 and 176 (every tenth frame). The pulse at edge 295 only ends the last period.
.param request_delay=1n
.param r1={2n+7*period+request_delay} r2={2n+31*period+request_delay} r3={2n+55*period+request_delay}
.param r4={2n+175*period+request_delay} r5={2n+295*period+request_delay}
Vrequest request_source 0 pwl(0 0
+ {r1} 0 {r1+100p} {vddd} {r1+period} {vddd} {r1+period+100p} 0
+ {r2} 0 {r2+100p} {vddd} {r2+period} {vddd} {r2+period+100p} 0
+ {r3} 0 {r3+100p} {vddd} {r3+period} {vddd} {r3+period+100p} 0
+ {r4} 0 {r4+100p} {vddd} {r4+period} {vddd} {r4+period+100p} 0
+ {r5} 0 {r5+100p} {vddd} {r5+period} {vddd} {r5+period+100p} 0)
Rrequest request_source request 50

* MODE PINS
Vtest test_source 0 0
Rtest test_source test_mode 50
Vscan_en scan_en_source 0 0
Rscan_en scan_en_source scan_en 50
Vscan_in scan_in_source 0 0
Rscan_in scan_in_source scan_in 50

.control
save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid)
save v(request) v(inp_source) v(inn_source) i(vvdda) i(vvref) i(vvddd)
tran 100p 2.47u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dout_valid) v(request) v(inp_source) v(inn_source) i(vvdda) i(vvref) i(vvddd)
.endc
.end
