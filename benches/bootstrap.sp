wica_bootstrap on-resistance, hold capacitance, first boost and droop

.options method=gear reltol=1e-4
* A 1 Tohm shunt on every node lets the operating point converge with several
* floating top plates. It moves the droop by less than 0.1 uV.
.options rshunt=1e12

* SUPPLIES
Vvdd vdd_source 0 {vdd}
Lvdd vdd_source vdd_pin 1n
Rvdd vdd_pin vdda 0.5
Vvddd vddd_source 0 {vddd}
Lvddd vddd_source vddd_pin 1n
Rvddd vddd_pin vddd 0.5
Xdecap_a vdda 0 wica_decap
Xdecap_d vddd 0 wica_decap

* SAMPLE CLOCK
* The first track starts after four bit cycles of hold, as after reset.
Vclock clock_source 0 pulse(0 {vddd} 33.33n 100p 100p 24.9n 100n)
Rclock clock_source clock_in 50
Xbuffer sample clock_in vddd 0 sg13g2_buf_4

* ON-RESISTANCE
* 100 uA is drawn from each output late in every track, and the drop across the
* switch is read at its end.
.param iprobe=100u
Vin1 in1 0 0.15
Vin2 in2 0 0.3
Vin3 in3 0 0.45
Vin4 in4 0 0.6
Vin5 in5 0 0.75
Vin6 in6 0 0.9
Vin7 in7 0 1.05
Xon1 in1 out1 sample vdda 0 wica_bootstrap
Xon2 in2 out2 sample vdda 0 wica_bootstrap
Xon3 in3 out3 sample vdda 0 wica_bootstrap
Xon4 in4 out4 sample vdda 0 wica_bootstrap
Xon5 in5 out5 sample vdda 0 wica_bootstrap
Xon6 in6 out6 sample vdda 0 wica_bootstrap
Xon7 in7 out7 sample vdda 0 wica_bootstrap
Xload1 out1 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload2 out2 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload3 out3 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload4 out4 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload5 out5 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload6 out6 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Xload7 out7 0 cap_cmim w=40.1u l=40.1u mm_ok=1
Iprobe1 out1 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe2 out2 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe3 out3 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe4 out4 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe5 out5 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe6 out6 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe7 out7 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)

* HOLD CAPACITANCE
* In the second hold the output is ramped by 0.9 V in 50 ns with the input at
* mid scale. The charge that the ramp source delivers over the straight part of
* the ramp, divided by the voltage step, is the capacitance that the switch
* adds to the top plate (drain junction, overlap and channel-off coupling).
Vinc inc 0 0.6
Xcap inc outc sample vdda 0 wica_bootstrap
Vramp outc 0 pwl(0 0.6 160n 0.6 165n 0.15 170n 0.15 220n 1.05 225n 1.05 230n 0.6)

* DROOP
* A full-scale sine moves the input through every hold.
Vsine sine_source 0 sin(0.6 0.45 4.6875meg)
Rsine sine_source ind 200
Xdroop ind outd sample vdda 0 wica_bootstrap
Xloadd outd 0 cap_cmim w=40.1u l=40.1u mm_ok=1

* DISCHARGED START
* The bootstrap capacitor of the mid-scale switch starts empty, so first_boost_v
* shows that four hold cycles charge it fully.
.ic v(xon4.ctop)=0 v(xon4.cbot)=0

.tran 20p 935n

* ON-RESISTANCE FIGURES
.meas tran drop1 find par('v(in1)-v(out1)') at=155n
.meas tran drop2 find par('v(in2)-v(out2)') at=155n
.meas tran drop3 find par('v(in3)-v(out3)') at=155n
.meas tran drop4 find par('v(in4)-v(out4)') at=155n
.meas tran drop5 find par('v(in5)-v(out5)') at=155n
.meas tran drop6 find par('v(in6)-v(out6)') at=155n
.meas tran drop7 find par('v(in7)-v(out7)') at=155n
.meas tran ron_015_ohm param='drop1/iprobe'
.meas tran ron_060_ohm param='drop4/iprobe'
.meas tran ron_105_ohm param='drop7/iprobe'
.meas tran ron_max_ohm param='max(max(max(drop1,drop2),max(drop3,drop4)),max(max(drop5,drop6),drop7))/iprobe'

* BOOST FIGURES
.meas tran first_boost_v find par('v(xon4.gate)-v(in4)') at=55n
.meas tran boost_v find par('v(xon4.gate)-v(in4)') at=255n

* CAPACITANCE FIGURE
.meas tran charge integ i(Vramp) from=175n to=215n
.meas tran cout_ff param='-charge/0.72*1e15'

* DROOP FIGURES
.meas tran start1 find v(outd) at=163.33n
.meas tran end1 find v(outd) at=232.33n
.meas tran start2 find v(outd) at=263.33n
.meas tran end2 find v(outd) at=332.33n
.meas tran start3 find v(outd) at=363.33n
.meas tran end3 find v(outd) at=432.33n
.meas tran start4 find v(outd) at=463.33n
.meas tran end4 find v(outd) at=532.33n
.meas tran start5 find v(outd) at=563.33n
.meas tran end5 find v(outd) at=632.33n
.meas tran start6 find v(outd) at=663.33n
.meas tran end6 find v(outd) at=732.33n
.meas tran start7 find v(outd) at=763.33n
.meas tran end7 find v(outd) at=832.33n
.meas tran start8 find v(outd) at=863.33n
.meas tran end8 find v(outd) at=932.33n
.meas tran droop_mv param='1e3*max(max(max(abs(end1-start1),abs(end2-start2)),max(abs(end3-start3),abs(end4-start4))),max(max(abs(end5-start5),abs(end6-start6)),max(abs(end7-start7),abs(end8-start8))))'

.end
