model_dac: half weights, top-plate capacitance and supply coupling of both DAC sides in hold

* SUPPLIES
* AC magnitudes are switched on one source at a time by the control block.
Vvdda vdda 0 dc {vdd} ac 0
Vvddd vddd 0 dc {vddd} ac 0
Vvref vref 0 dc {vref} ac 0

* SWITCHES OPEN, INPUTS AT THE COMMON MODE
Vinp inp_source 0 0.6
Vinn inn_source 0 0.6
Rinp inp_source vinp 200
Rinn inn_source vinn 200
Vsample sample_drive 0 0
Xbuffer_sample sample sample_drive vddd 0 sg13g2_buf_4
Xswitch_p vinp top_p sample vdda 0 cbot_p mid_p wica_bootstrap
Xwell_cbot_p cbot_p vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_p mid_p vdda 0 isolbox l=6.7u w=6.1u
Xswitch_n vinn top_n sample vdda 0 cbot_n mid_n wica_bootstrap
Xwell_cbot_n cbot_n vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_n mid_n vdda 0 isolbox l=6.7u w=6.1u

* TOP-PLATE BIAS
* 1 Gohm sets the floating top plates to 0.6 V for the operating point and is 15000 times the
* plates' own impedance at the 1 MHz of the AC runs.
Vbias bias 0 0.6
Rbias_p top_p bias 1g
Rbias_n top_n bias 1g
Itest_p 0 top_p dc 0 ac 0
Itest_n 0 top_n dc 0 ac 0

* DAC CONTROLS
* Both sides take the same pattern. A control at vddd puts its half at vss.
Vc13 c13 0 {vddd}
Vc12 c12 0 {vddd}
Vc11 c11 0 {vddd}
Vc10 c10 0 {vddd}
Vc9 c9 0 {vddd}
Vc8 c8 0 {vddd}
Vc7 c7 0 {vddd}
Vc6 c6 0 {vddd}
Vc5 c5 0 {vddd}
Vc4 c4 0 {vddd}
Vc3 c3 0 {vddd}
Vc2 c2 0 {vddd}
Vc1 c1 0 {vddd}
Vc0 c0 0 {vddd}
Xbuffer_p0 ctl_p0 c0 vddd 0 sg13g2_buf_1
Xbuffer_p1 ctl_p1 c1 vddd 0 sg13g2_buf_1
Xbuffer_p2 ctl_p2 c2 vddd 0 sg13g2_buf_1
Xbuffer_p3 ctl_p3 c3 vddd 0 sg13g2_buf_1
Xbuffer_p4 ctl_p4 c4 vddd 0 sg13g2_buf_1
Xbuffer_p5 ctl_p5 c5 vddd 0 sg13g2_buf_1
Xbuffer_p6 ctl_p6 c6 vddd 0 sg13g2_buf_2
Xbuffer_p7 ctl_p7 c7 vddd 0 sg13g2_buf_2
Xbuffer_p8 ctl_p8 c8 vddd 0 sg13g2_buf_2
Xbuffer_p9 ctl_p9 c9 vddd 0 sg13g2_buf_2
Xbuffer_p10 ctl_p10 c10 vddd 0 sg13g2_buf_4
Xbuffer_p11 ctl_p11 c11 vddd 0 sg13g2_buf_4
Xbuffer_p12 ctl_p12 c12 vddd 0 sg13g2_buf_4
Xbuffer_p13 ctl_p13 c13 vddd 0 sg13g2_buf_4
Xbuffer_n0 ctl_n0 c0 vddd 0 sg13g2_buf_1
Xbuffer_n1 ctl_n1 c1 vddd 0 sg13g2_buf_1
Xbuffer_n2 ctl_n2 c2 vddd 0 sg13g2_buf_1
Xbuffer_n3 ctl_n3 c3 vddd 0 sg13g2_buf_1
Xbuffer_n4 ctl_n4 c4 vddd 0 sg13g2_buf_1
Xbuffer_n5 ctl_n5 c5 vddd 0 sg13g2_buf_1
Xbuffer_n6 ctl_n6 c6 vddd 0 sg13g2_buf_2
Xbuffer_n7 ctl_n7 c7 vddd 0 sg13g2_buf_2
Xbuffer_n8 ctl_n8 c8 vddd 0 sg13g2_buf_2
Xbuffer_n9 ctl_n9 c9 vddd 0 sg13g2_buf_2
Xbuffer_n10 ctl_n10 c10 vddd 0 sg13g2_buf_4
Xbuffer_n11 ctl_n11 c11 vddd 0 sg13g2_buf_4
Xbuffer_n12 ctl_n12 c12 vddd 0 sg13g2_buf_4
Xbuffer_n13 ctl_n13 c13 vddd 0 sg13g2_buf_4
Xdac_p top_p ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 vref 0 wica_cdac
Xdac_n top_n ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 vref 0 wica_cdac

* TOP-PLATE ROUTE ESTIMATE
Xroute_p top_p 0 wica_top_route
Xroute_n top_n 0 wica_top_route

* COMPARATOR IN RESET
Vclock clock_drive 0 0
Xbuffer_clock comp_clk clock_drive vddd 0 sg13g2_buf_4
Xcomp top_p top_n comp_clk outp outn vdda 0 wica_comparator
Xload_p outp_buffered outp vddd 0 sg13g2_buf_1
Xload_n outn_buffered outn vddd 0 sg13g2_buf_1

* Newton from the initial guess never converges on the floating top plates, so the operating points
* go straight to gmin stepping: the same values at 4 corners, in half the time.
.options rshunt=1e12 noopiter

.control
* HALF WEIGHTS
* With vref at AC 1, a top plate moves by the share of its capacitance whose bottom plates are at
* vref. Each run puts one more half at vref, from C6a down to C0a, so a half's weight is the step
* from the run before. The first run, every half at vss, holds what reaches the plates from vref
* through the drivers and wiring.
* Every AC run solves its operating point afresh, so the sweep is split in two parts that run as two
* processes: ngspice -D upper_halves for controls 13 to 7, -D lower_halves for the rest and the
* plates. Both together (-D upper_halves -D lower_halves) give the whole deck in one process.
alter vvref acmag = 1
if $?upper_halves
  op
  ac lin 1 1meg 1meg
  let share_p = real(v(top_p))
  let share_n = real(v(top_n))
  echo "vref_share_p_14 = $&share_p"
  echo "vref_share_n_14 = $&share_n"
  setplot const
  foreach control 13 12 11 10 9 8 7
    alter vc$control dc = 0
    ac lin 1 1meg 1meg
    let share_p = real(v(top_p))
    let share_n = real(v(top_n))
    echo "vref_share_p_$control = $&share_p"
    echo "vref_share_n_$control = $&share_n"
    setplot const
  end
end
if $?lower_halves
  foreach control 13 12 11 10 9 8 7
    alter vc$control dc = 0
  end
  foreach control 6 5 4 3 2 1
    alter vc$control dc = 0
    ac lin 1 1meg 1meg
    let share_p = real(v(top_p))
    let share_n = real(v(top_n))
    echo "vref_share_p_$control = $&share_p"
    echo "vref_share_n_$control = $&share_n"
    setplot const
  end
  alter vvref acmag = 0

  * TOP-PLATE CAPACITANCE
  * From the plate's impedance to a 1 A AC current, with every half at vref.
  alter itest_p acmag = 1
  alter itest_n acmag = 1
  ac lin 1 1meg 1meg
  let cap_p = 1 / (2 * pi * 1e6 * abs(v(top_p)))
  let cap_n = 1 / (2 * pi * 1e6 * abs(v(top_n)))
  echo "top_cap_p = $&cap_p"
  echo "top_cap_n = $&cap_n"
  alter itest_p acmag = 0
  alter itest_n acmag = 0
  setplot const

  * SUPPLY COUPLING
  * Differential top-plate voltage per volt on vdda and on vddd.
  alter vvdda acmag = 1
  ac lin 1 1meg 1meg
  let coupling = real(v(top_p) - v(top_n))
  echo "coupling_vdda = $&coupling"
  alter vvdda acmag = 0
  setplot const
  alter vvddd acmag = 1
  ac lin 1 1meg 1meg
  let coupling = real(v(top_p) - v(top_n))
  echo "coupling_vddd = $&coupling"
end
.endc
.end
