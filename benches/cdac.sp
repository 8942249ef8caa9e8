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

* TRACK UNTIL 20 NS, THEN HOLD
Vsample sample_source 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
Rsample sample_source sample_drive 50
Xbuffer_sample sample sample_drive vddd 0 sg13g2_buf_4
Xswitch_p vinp top_p sample vdda 0 wica_bootstrap
Xswitch_n vinn top_n sample vdda 0 wica_bootstrap

* DAC CONTROLS
* Tracking state is C6 = M, the rest L. At 30 ns side P steps every capacitor up one state (vref/2):
* C6b and the a halves of C5 to C0.
Vtrack track_source 0 {vddd}
Rtrack track_source track_drive 50
Vhigh high_source 0 {vddd}
Rhigh high_source high_drive 50
Vstep step_source 0 pwl(0 {vddd} 30n {vddd} 30.1n 0)
Rstep step_source step_drive 50
Vlow low_source 0 0
Rlow low_source low_drive 50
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
Xbuffer_n2 ctl_n2 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n3 ctl_n3 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n4 ctl_n4 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n5 ctl_n5 high_drive vddd 0 sg13g2_buf_1
Xbuffer_n6 ctl_n6 high_drive vddd 0 sg13g2_buf_2
Xbuffer_n7 ctl_n7 high_drive vddd 0 sg13g2_buf_2
Xbuffer_n8 ctl_n8 high_drive vddd 0 sg13g2_buf_2
Xbuffer_n9 ctl_n9 high_drive vddd 0 sg13g2_buf_2
Xbuffer_n10 ctl_n10 high_drive vddd 0 sg13g2_buf_4
Xbuffer_n11 ctl_n11 high_drive vddd 0 sg13g2_buf_4
Xbuffer_n12 ctl_n12 high_drive vddd 0 sg13g2_buf_4
Xbuffer_n13 ctl_n13 low_drive vddd 0 sg13g2_buf_4
Xdac_p top_p ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 vref 0 wica_cdac
Xdac_n top_n ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 vref 0 wica_cdac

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
.meas tran top_before find v(top_p) at=29n
.meas tran top_after find v(top_p) at=45n
.meas tran bottom_before find v(xdac_p.b6b) at=29n
.meas tran bottom_after find v(xdac_p.b6b) at=45n
.meas tran gain_error_pct param='((top_after-top_before)/((bottom_after-bottom_before)/2)-1)*100'
.meas tran top_3ns find v(top_p) at=33n
.meas tran settle_error_lsb param='abs(top_3ns-top_after)/(1.8/256)'

.options method=gear reltol=1e-4
.tran 5p 46n
.end
