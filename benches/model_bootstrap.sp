model_bootstrap: held differential signal of the sampling switch pair on eight frames of a sine near Nyquist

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
* Four bit cycles of hold first, as after reset; the frames then track 25 ns of every 100 ns.
Vclock clock_source 0 pulse(0 {vddd} 33.33n 100p 100p 24.9n 100n)
Rclock clock_source clock_in 50
Xbuffer sample clock_in vddd 0 sg13g2_buf_4

* INPUTS
* 4.6875 MHz, 15 cycles in 32 frames, so eight frames hold eight phases; each side 0.6 V +- 0.4 V
Vsinep sinep 0 sin(0.6 0.4 4.6875meg)
Vsinen sinen 0 sin(0.6 -0.4 4.6875meg)
Rsourcep sinep vinp 200
Rsourcen sinen vinn 200

* SWITCHES AND TOP PLATES
Xswitchp vinp outp sample vdda 0 cbot_p mid_p wica_bootstrap
Xwell_cbot_p cbot_p vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_p mid_p vdda 0 isolbox l=6.7u w=6.1u
Xswitchn vinn outn sample vdda 0 cbot_n mid_n wica_bootstrap
Xwell_cbot_n cbot_n vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_n mid_n vdda 0 isolbox l=6.7u w=6.1u
Xdacp outp 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xdacn outn 0 cap_cmim w=43.5u l=43.5u mm_ok=1
* comparator input and top-plate wiring, estimated
Cwirep outp 0 10f
Cwiren outn 0 10f

* reltol=1e-3 and 100 ps steps move the held values by at most 0.19 mV against 1e-4 and 50 ps, at
* half the run time, and almost all of it as gain.
.options method=gear reltol=1e-3
* The kit's well junctions stalled the operating point at ss_cold with mismatch; a 100 Gohm shunt
* converges it and draws at most 6 pA from the held nodes.
.options rshunt=1e11

.control
* The held value is read 70 ns into each hold, and the instant of sampling is where sample falls
* through half of vddd.
save v(outp) v(outn) v(sample) v(vddd_source)
tran 100p 830n
let half = v(vddd_source)[0] / 2
let frame = 0
while frame < 8
  let edge = frame + 1
  meas tran fall when v(sample)=$&half fall=$&edge
  let read = 128.33n + frame * 100n
  meas tran held_p find v(outp) at=$&read
  meas tran held_n find v(outn) at=$&read
  let held = held_p - held_n
  echo "sample_time_$&frame = $&fall"
  echo "held_$&frame = $&held"
  let frame = frame + 1
end
.endc
.end
