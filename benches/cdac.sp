cdac: gain and settling of one DAC side with the sampling switch and the comparator on its top plate

* SUPPLIES
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda_feed 0.5
Lvdda vdda_feed vdda 1n
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd_feed 0.5
Lvddd vddd_feed vddd 1n
Vvref vref_source 0 {vref}
Rvref vref_source vref_feed 0.5
Lvref vref_feed vref 1n
Xdecap_vref0 vref 0 wica_decap
Xdecap_vref1 vref 0 wica_decap
Xdecap_vref2 vref 0 wica_decap
Xdecap_vref3 vref 0 wica_decap
Xdecap_vref4 vref 0 wica_decap
Xdecap_vref5 vref 0 wica_decap
Xdecap_vref6 vref 0 wica_decap
Xdecap_vref7 vref 0 wica_decap
Xdecap_vref8 vref 0 wica_decap
Xdecap_vref9 vref 0 wica_decap

* INPUTS AT THE COMMON MODE
Vinp inp_source 0 0.6
Vinn inn_source 0 0.6
Rinp inp_source vinp 200
Rinn inn_source vinn 200

* TRACK AT THE OPERATING POINT, HOLD FROM 0.5 NS TO 33 NS, TRACK TO 45 NS, THEN HOLD
* The first hold charges the bootstrap capacitors, as the four cycles of reset do in the channel.
* Tracking straight from the operating point leaves them part-charged, and at ss_cold the switch
* was then still half on 9 ns into the hold. A first hold of 7.5 ns was too short for the switch
* with its isolated p-wells at ss_cold. The operating point itself is taken in track, where the
* top plates are driven.
Vsample sample_source 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 33n 0 33.1n {vddd} 45n {vddd} 45.1n 0)
Rsample sample_source sample_drive 50
Xbuffer_sample sample sample_drive vddd 0 sg13g2_buf_4
Xswitch_p vinp top_p sample vdda 0 cbot_p mid_p wica_bootstrap
Xwell_cbot_p cbot_p vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_p mid_p vdda 0 isolbox l=6.7u w=6.1u
Xswitch_n vinn top_n sample vdda 0 cbot_n mid_n wica_bootstrap
Xwell_cbot_n cbot_n vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_n mid_n vdda 0 isolbox l=6.7u w=6.1u

* DAC CONTROLS
* Tracking state is C6 = M, the rest L. At 55 ns side P steps every capacitor up one state (vref/2):
* C6b and the a halves of C5 to C0.
Vtrack track_source 0 {vddd}
Rtrack track_source track_drive 50
Vhigh high_source 0 {vddd}
Rhigh high_source high_drive 50
Vstep step_source 0 pwl(0 {vddd} 55n {vddd} 55.1n 0)
Rstep step_source step_drive 50
Vlow low_source 0 0
Rlow low_source low_drive 50
* Side N then steps its halves one at a time from 71 ns, 3 ns apart, and the step of top_n
* gives each half's weight. The order keeps top_n between 0.6 and 0.83 V.
Vweight13 weight13_source 0 pwl(0 0 74n 0 74.1n {vddd})
Rweight13 weight13_source weight13_drive 50
Vweight12 weight12_source 0 pwl(0 {vddd} 71n {vddd} 71.1n 0 83n 0 83.1n {vddd})
Rweight12 weight12_source weight12_drive 50
Vweight11 weight11_source 0 pwl(0 {vddd} 77n {vddd} 77.1n 0)
Rweight11 weight11_source weight11_drive 50
Vweight10 weight10_source 0 pwl(0 {vddd} 80n {vddd} 80.1n 0)
Rweight10 weight10_source weight10_drive 50
Vweight9 weight9_source 0 pwl(0 {vddd} 86n {vddd} 86.1n 0)
Rweight9 weight9_source weight9_drive 50
Vweight8 weight8_source 0 pwl(0 {vddd} 89n {vddd} 89.1n 0)
Rweight8 weight8_source weight8_drive 50
Vweight7 weight7_source 0 pwl(0 {vddd} 92n {vddd} 92.1n 0)
Rweight7 weight7_source weight7_drive 50
Vweight6 weight6_source 0 pwl(0 {vddd} 95n {vddd} 95.1n 0)
Rweight6 weight6_source weight6_drive 50
Vweight5 weight5_source 0 pwl(0 {vddd} 98n {vddd} 98.1n 0)
Rweight5 weight5_source weight5_drive 50
Vweight4 weight4_source 0 pwl(0 {vddd} 101n {vddd} 101.1n 0)
Rweight4 weight4_source weight4_drive 50
Vweight3 weight3_source 0 pwl(0 {vddd} 104n {vddd} 104.1n 0)
Rweight3 weight3_source weight3_drive 50
Vweight2 weight2_source 0 pwl(0 {vddd} 107n {vddd} 107.1n 0)
Rweight2 weight2_source weight2_drive 50
Xbuffer_p0 ctl_p0 high_drive vddd 0 sg13g2_buf_1
Xbuffer_p1 ctl_p1 step_drive vddd 0 sg13g2_buf_1
Xbuffer_p2 ctl_p2 high_drive vddd 0 sg13g2_buf_1
Xbuffer_p3 ctl_p3 step_drive vddd 0 sg13g2_buf_1
Xbuffer_p4 ctl_p4 high_drive vddd 0 sg13g2_buf_1
Xbuffer_p5 ctl_p5 step_drive vddd 0 sg13g2_buf_1
Xbuffer_p6 ctl_p6 high_drive vddd 0 sg13g2_buf_2
Xbuffer_p7 ctl_p7 step_drive vddd 0 sg13g2_buf_2
Xbuffer_p8 ctl_p8 high_drive vddd 0 sg13g2_buf_2
Xbuffer_p9 ctl_p9 step_drive vddd 0 sg13g2_buf_2
Xbuffer_p10 ctl_p10 high_drive vddd 0 sg13g2_buf_4
Xbuffer_p11 ctl_p11 step_drive vddd 0 sg13g2_buf_4
Xbuffer_p12 ctl_p12 step_drive vddd 0 sg13g2_buf_4
Xbuffer_p13 ctl_p13 low_drive vddd 0 sg13g2_buf_4
Xbuffer_n0 ctl_n0 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n1 ctl_n1 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n2 ctl_n2 weight2_drive vddd 0 sg13g2_buf_1
Xbuffer_n3 ctl_n3 weight3_drive vddd 0 sg13g2_buf_1
Xbuffer_n4 ctl_n4 weight4_drive vddd 0 sg13g2_buf_1
Xbuffer_n5 ctl_n5 weight5_drive vddd 0 sg13g2_buf_1
Xbuffer_n6 ctl_n6 weight6_drive vddd 0 sg13g2_buf_2
Xbuffer_n7 ctl_n7 weight7_drive vddd 0 sg13g2_buf_2
Xbuffer_n8 ctl_n8 weight8_drive vddd 0 sg13g2_buf_2
Xbuffer_n9 ctl_n9 weight9_drive vddd 0 sg13g2_buf_2
Xbuffer_n10 ctl_n10 weight10_drive vddd 0 sg13g2_buf_4
Xbuffer_n11 ctl_n11 weight11_drive vddd 0 sg13g2_buf_4
Xbuffer_n12 ctl_n12 weight12_drive vddd 0 sg13g2_buf_4
Xbuffer_n13 ctl_n13 weight13_drive vddd 0 sg13g2_buf_4
Xdac_p top_p ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 vref 0 wica_cdac
Xdac_n top_n ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 vref 0 wica_cdac

* TOP-PLATE ROUTE ESTIMATE
Xroute_p top_p 0 wica_top_route
Xroute_n top_n 0 wica_top_route

* COMPARATOR IN RESET
Vclock clock_source 0 0
Rclock clock_source clock_drive 50
Xbuffer_clock comp_clk clock_drive vddd 0 sg13g2_buf_4
Xcomp top_p top_n comp_clk outp outn vdda 0 wica_comparator
Xload_p outp_buffered outp vddd 0 sg13g2_buf_1
Xload_n outn_buffered outn vddd 0 sg13g2_buf_1
Cload_p outp_buffered 0 2f
Cload_n outn_buffered 0 2f

* FIGURES
* The step is compared with the level that the driver really reaches, so reference droop is not counted as gain.
.meas tran top_before find v(top_p) at=54n
.meas tran top_after find v(top_p) at=70n
.meas tran bottom_before find v(xdac_p.b6b) at=54n
.meas tran bottom_after find v(xdac_p.b6b) at=70n
.meas tran gain_error_pct param='((top_after-top_before)/((bottom_after-bottom_before)/2)-1)*100'
.meas tran top_3ns find v(top_p) at=58n
.meas tran settle_error_lsb param='abs(top_3ns-top_after)/(1.8/256)'

* HALF WEIGHTS OF SIDE N, in units of 1/128 of its top-plate capacitance
.meas tran v_n0 find v(top_n) at=70.9n
.meas tran v_n1 find v(top_n) at=73.9n
.meas tran v_n2 find v(top_n) at=76.9n
.meas tran v_n3 find v(top_n) at=79.9n
.meas tran v_n4 find v(top_n) at=82.9n
.meas tran v_n5 find v(top_n) at=85.9n
.meas tran v_n6 find v(top_n) at=88.9n
.meas tran v_n7 find v(top_n) at=91.9n
.meas tran v_n8 find v(top_n) at=94.9n
.meas tran v_n9 find v(top_n) at=97.9n
.meas tran v_n10 find v(top_n) at=100.9n
.meas tran v_n11 find v(top_n) at=103.9n
.meas tran v_n12 find v(top_n) at=106.9n
.meas tran v_n13 find v(top_n) at=109.9n
.meas tran weight_6b param='abs(v_n1-v_n0)/(bottom_after-bottom_before)*128'
.meas tran weight_6a param='abs(v_n2-v_n1)/(bottom_after-bottom_before)*128'
.meas tran weight_5a param='abs(v_n3-v_n2)/(bottom_after-bottom_before)*128'
.meas tran weight_5b param='abs(v_n4-v_n3)/(bottom_after-bottom_before)*128'
.meas tran weight_4a param='abs(v_n6-v_n5)/(bottom_after-bottom_before)*128'
.meas tran weight_4b param='abs(v_n7-v_n6)/(bottom_after-bottom_before)*128'
.meas tran weight_3a param='abs(v_n8-v_n7)/(bottom_after-bottom_before)*128'
.meas tran weight_3b param='abs(v_n9-v_n8)/(bottom_after-bottom_before)*128'
.meas tran weight_2a param='abs(v_n10-v_n9)/(bottom_after-bottom_before)*128'
.meas tran weight_2b param='abs(v_n11-v_n10)/(bottom_after-bottom_before)*128'
.meas tran weight_1a param='abs(v_n12-v_n11)/(bottom_after-bottom_before)*128'
.meas tran weight_1b param='abs(v_n13-v_n12)/(bottom_after-bottom_before)*128'

.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p 110n
.end
