wica_bootstrap on-resistance, hold capacitance, first boost and droop

.options method=gear reltol=1e-4
* A 100 Gohm shunt on every node lets the operating point converge with several
* floating top plates and the kit's well junctions. It moves the droop by less
* than 0.2 uV. At 1 Tohm the extracted switch found no operating point at ff_cold.
* The operating point skips its first Newton run. After that run, with a switch of
* 0.8u at tt, neither gmin nor source stepping nor ngspice's transient operating
* point converged.
.options rshunt=1e11 noopiter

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
Xon1 in1 out1 sample vdda 0 cbot_on1 mid_on1 wica_bootstrap
Xwell_cbot_on1 cbot_on1 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on1 mid_on1 vdda 0 isolbox l=6.7u w=6.1u
Xon2 in2 out2 sample vdda 0 cbot_on2 mid_on2 wica_bootstrap
Xwell_cbot_on2 cbot_on2 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on2 mid_on2 vdda 0 isolbox l=6.7u w=6.1u
Xon3 in3 out3 sample vdda 0 cbot_on3 mid_on3 wica_bootstrap
Xwell_cbot_on3 cbot_on3 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on3 mid_on3 vdda 0 isolbox l=6.7u w=6.1u
Xon4 in4 out4 sample vdda 0 cbot_on4 mid_on4 wica_bootstrap
Xwell_cbot_on4 cbot_on4 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on4 mid_on4 vdda 0 isolbox l=6.7u w=6.1u
Xon5 in5 out5 sample vdda 0 cbot_on5 mid_on5 wica_bootstrap
Xwell_cbot_on5 cbot_on5 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on5 mid_on5 vdda 0 isolbox l=6.7u w=6.1u
Xon6 in6 out6 sample vdda 0 cbot_on6 mid_on6 wica_bootstrap
Xwell_cbot_on6 cbot_on6 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on6 mid_on6 vdda 0 isolbox l=6.7u w=6.1u
Xon7 in7 out7 sample vdda 0 cbot_on7 mid_on7 wica_bootstrap
Xwell_cbot_on7 cbot_on7 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_on7 mid_on7 vdda 0 isolbox l=6.7u w=6.1u
Xload1 out1 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload2 out2 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload3 out3 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload4 out4 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload5 out5 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload6 out6 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload7 out7 0 cap_cmim w=43.5u l=43.5u mm_ok=1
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
Xcap inc outc sample vdda 0 cbot_cap mid_cap wica_bootstrap
Xwell_cbot_cap cbot_cap vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_cap mid_cap vdda 0 isolbox l=6.7u w=6.1u
Vramp outc 0 pwl(0 0.6 160n 0.6 165n 0.15 170n 0.15 220n 1.05 225n 1.05 230n 0.6)

* DROOP
* A full-scale sine moves the input through every hold.
Vsine sine_source 0 sin(0.6 0.45 4.6875meg)
Rsine sine_source ind 200
Xdroop ind outd sample vdda 0 cbot_droop mid_droop wica_bootstrap
Xwell_cbot_droop cbot_droop vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_droop mid_droop vdda 0 isolbox l=6.7u w=6.1u
Xloadd outd 0 cap_cmim w=43.5u l=43.5u mm_ok=1

* STRESS
* Both ends of the input range from 200 ohm into a DAC side. The record is
* judged from 20 ns on, because the discharged start below rings vdda up to
* 1.5 V in the first 5 ns.
Vstress_low stress_low_source 0 0.15
Rstress_low stress_low_source in_low 200
Xstress_low in_low out_low sample vdda 0 cbot_low mid_low wica_bootstrap
Xwell_cbot_low cbot_low vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_low mid_low vdda 0 isolbox l=6.7u w=6.1u
Xload_low out_low 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Vstress_high stress_high_source 0 1.1
Rstress_high stress_high_source in_high 200
Xstress_high in_high out_high sample vdda 0 cbot_high mid_high wica_bootstrap
Xwell_cbot_high cbot_high vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_high mid_high vdda 0 isolbox l=6.7u w=6.1u
Xload_high out_high 0 cap_cmim w=43.5u l=43.5u mm_ok=1
* The third input steps over the whole range in the middle of every hold, up and
* down in turn, so each track starts with vout 0.95 V away from the input.
Vstress_step stress_step_source 0 pulse(0.15 1.1 95n 1n 1n 99n 200n)
Rstress_step stress_step_source in_step 200
Xstress_step in_step out_step sample vdda 0 cbot_step mid_step wica_bootstrap
Xwell_cbot_step cbot_step vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_step mid_step vdda 0 isolbox l=6.7u w=6.1u
Xload_step out_step 0 cap_cmim w=43.5u l=43.5u mm_ok=1

* DISCHARGED START
* The bootstrap capacitor of the mid-scale switch starts empty, and first_boost_v
* is read in the first track, after four bit cycles of hold, as in the shortest
* reset.
.ic v(xon4.ctop)=0 v(cbot_on4)=0

.control
tran 50p 935n

* ON-RESISTANCE FIGURES
let iprobe = 100u
let drops = vector(7)
foreach n 1 2 3 4 5 6 7
  let drop = v(in$n) - v(out$n)
  meas tran found find drop at=155n
  let drops[$n - 1] = found
end
let ron_015_ohm = drops[0] / iprobe
let ron_060_ohm = drops[3] / iprobe
let ron_105_ohm = drops[6] / iprobe
let ron_max_ohm = vecmax(drops) / iprobe
echo "ron_015_ohm = $&ron_015_ohm"
echo "ron_060_ohm = $&ron_060_ohm"
echo "ron_105_ohm = $&ron_105_ohm"
echo "ron_max_ohm = $&ron_max_ohm"

* BOOST FIGURES
let boost = v(xon4.gate) - v(in4)
meas tran first_boost_v find boost at=55n
meas tran boost_v find boost at=255n

* CAPACITANCE FIGURE
meas tran charge integ i(Vramp) from=175n to=215n
let cout_ff = -charge / 0.72 * 1e15
echo "cout_ff = $&cout_ff"

* DROOP FIGURE
let droop = 0
foreach start 163.33n 263.33n 363.33n 463.33n 563.33n 663.33n 763.33n 863.33n
  meas tran held find v(outd) at=$start
  let finish = $start + 69n
  meas tran last find v(outd) at=$&finish
  if abs(last - held) > droop
    let droop = abs(last - held)
  end
end
let droop_mv = droop * 1e3
echo "droop_mv = $&droop_mv"

* STRESS RECORD
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(sample) v(vdda) v(in_low) v(out_low) v(in_high) v(out_high) v(xstress_low.sample_b) v(xstress_low.ctop) v(cbot_low) v(xstress_low.gate) v(xstress_low.pgate) v(mid_low) v(xstress_low.upper) v(xstress_high.sample_b) v(xstress_high.ctop) v(cbot_high) v(xstress_high.gate) v(xstress_high.pgate) v(mid_high) v(xstress_high.upper) v(in_step) v(out_step) v(xstress_step.sample_b) v(xstress_step.ctop) v(cbot_step) v(xstress_step.gate) v(xstress_step.pgate) v(mid_step) v(xstress_step.upper)
.endc

.end
