.subckt wica vinp vinn vref clk rst_n request test_mode scan_en scan_in scan_out dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid vdda vssa vddd vssd

* SAMPLING
* Each switch's well junctions, the kit's isolbox with the drawn rings' outer sides
Xswitch_p vinp top_p sample vdda vssa cbot_p mid_p wica_bootstrap
Xwell_cbot_p cbot_p vdda vssa isolbox l=12.34u w=8.1u
Xwell_mid_p mid_p vdda vssa isolbox l=6.7u w=6.1u
Xswitch_n vinn top_n sample vdda vssa cbot_n mid_n wica_bootstrap
Xwell_cbot_n cbot_n vdda vssa isolbox l=12.34u w=8.1u
Xwell_mid_n mid_n vdda vssa isolbox l=6.7u w=6.1u

* DAC
Xdac_p top_p ctl_p13 ctl_p12 ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 vref vssa wica_cdac
Xdac_n top_n ctl_n13 ctl_n12 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 vref vssa wica_cdac

* TOP-PLATE ROUTE ESTIMATE
Xroute_p top_p vssa wica_top_route
Xroute_n top_n vssa wica_top_route

* COMPARATOR
Xcomp top_p top_n comp_clk decision decision_b vdda vssa wica_comparator

* DECOUPLING
Xdecap_vref0 vref vssa wica_decap
Xdecap_vref1 vref vssa wica_decap
Xdecap_vref2 vref vssa wica_decap
Xdecap_vref3 vref vssa wica_decap
Xdecap_vref4 vref vssa wica_decap
Xdecap_vref5 vref vssa wica_decap
Xdecap_vref6 vref vssa wica_decap
Xdecap_vref7 vref vssa wica_decap
Xdecap_vref8 vref vssa wica_decap
Xdecap_vref9 vref vssa wica_decap
Xdecap_vdda0 vdda vssa wica_decap
Xdecap_vdda1 vdda vssa wica_decap
Xdecap_vddd0 vddd vssd wica_decap
Xdecap_vddd1 vddd vssd wica_decap

* INPUT BUFFERS
Xin_clk clk_in clk vddd vssd sg13g2_buf_1
Xin_rst rst_in rst_n vddd vssd sg13g2_buf_1
Xin_request request_in request vddd vssd sg13g2_buf_1
Xin_test test_in test_mode vddd vssd sg13g2_buf_1
Xin_scan_en scan_en_in scan_en vddd vssd sg13g2_buf_1
Xin_scan_in scan_in_in scan_in vddd vssd sg13g2_buf_1
Xin_decision decision_in decision vddd vssd sg13g2_buf_1

* CONTROLLER
* The controller runs in Icarus through d_cosim; bridges switch at mid-supply with 50 ps edges.
* The bridges and the d_cosim delay add 225 ps to every path through the controller.
Ain [clk_in rst_in decision_in test_in scan_en_in scan_in_in request_in] [d_clk d_rst d_decision d_test d_scan_en d_scan_in d_request] wica_to_logic
Actrl [d_clk d_rst d_decision d_test d_scan_en d_scan_in d_request] [d_sample d_comp_clk d_ctl_p0 d_ctl_p1 d_ctl_p2 d_ctl_p3 d_ctl_p4 d_ctl_p5 d_ctl_p6 d_ctl_p7 d_ctl_p8 d_ctl_p9 d_ctl_p10 d_ctl_p11 d_ctl_p12 d_ctl_p13 d_ctl_n0 d_ctl_n1 d_ctl_n2 d_ctl_n3 d_ctl_n4 d_ctl_n5 d_ctl_n6 d_ctl_n7 d_ctl_n8 d_ctl_n9 d_ctl_n10 d_ctl_n11 d_ctl_n12 d_ctl_n13 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout_valid d_scan_out] wica_ctrl_logic
Aout [d_sample d_comp_clk d_ctl_p0 d_ctl_p1 d_ctl_p2 d_ctl_p3 d_ctl_p4 d_ctl_p5 d_ctl_p6 d_ctl_p7 d_ctl_p8 d_ctl_p9 d_ctl_p10 d_ctl_p11 d_ctl_p12 d_ctl_p13 d_ctl_n0 d_ctl_n1 d_ctl_n2 d_ctl_n3 d_ctl_n4 d_ctl_n5 d_ctl_n6 d_ctl_n7 d_ctl_n8 d_ctl_n9 d_ctl_n10 d_ctl_n11 d_ctl_n12 d_ctl_n13 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout_valid d_scan_out] [sample_out comp_clk_out ctl_p0_out ctl_p1_out ctl_p2_out ctl_p3_out ctl_p4_out ctl_p5_out ctl_p6_out ctl_p7_out ctl_p8_out ctl_p9_out ctl_p10_out ctl_p11_out ctl_p12_out ctl_p13_out ctl_n0_out ctl_n1_out ctl_n2_out ctl_n3_out ctl_n4_out ctl_n5_out ctl_n6_out ctl_n7_out ctl_n8_out ctl_n9_out ctl_n10_out ctl_n11_out ctl_n12_out ctl_n13_out dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout_valid scan_out] wica_to_analog
.model wica_to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
.model wica_to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p input_load=1e-15 out_undef=0)

* ROUTED CONTROLLER
* The image is the routed netlist on the kit's cell models, with the SDF of the corner's Liberty.
* vdd tells the sign-off corners apart without error: 1.08 V is ss_cold and ss_hot, both timed
* with the slow Liberty, 1.32 V is ff_cold alone (fast) and 1.2 V is tt alone (typical). Any
* other supply names no SDF, and the controller stops at its first step.
* The d_cosim delay is kept well above the benches' largest time step (100 ps). An output that
* the netlist's own delays place between two time points then leaves at its own time plus 150 ps.
* With 50 ps, d_cosim cut steps back, dropped output edges and reversed time in the Icarus shim,
* and with 100 ps it still dropped 3 of 936 DAC control edges in channel_sine at ss_cold.
.if (vdd == 1.08)
.model wica_ctrl_logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/wica_ctrl_routed.vvp" "+sdf+$ROOT/rtl/routed/wica_ctrl_slow.sdf"]
.elseif (vdd == 1.32)
.model wica_ctrl_logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/wica_ctrl_routed.vvp" "+sdf+$ROOT/rtl/routed/wica_ctrl_fast.sdf"]
.elseif (vdd == 1.2)
.model wica_ctrl_logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/wica_ctrl_routed.vvp" "+sdf+$ROOT/rtl/routed/wica_ctrl_typical.sdf"]
.else
.model wica_ctrl_logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/wica_ctrl_routed.vvp" "+sdf+no_corner"]
.endif

* BUFFERS TO THE ANALOG BLOCKS
Xout_sample sample sample_out vddd vssd sg13g2_buf_4
Xout_comp_clk comp_clk comp_clk_out vddd vssd sg13g2_buf_4
Xout_ctl_p0 ctl_p0 ctl_p0_out vddd vssd sg13g2_buf_1
Xout_ctl_p1 ctl_p1 ctl_p1_out vddd vssd sg13g2_buf_1
Xout_ctl_p2 ctl_p2 ctl_p2_out vddd vssd sg13g2_buf_1
Xout_ctl_p3 ctl_p3 ctl_p3_out vddd vssd sg13g2_buf_1
Xout_ctl_p4 ctl_p4 ctl_p4_out vddd vssd sg13g2_buf_1
Xout_ctl_p5 ctl_p5 ctl_p5_out vddd vssd sg13g2_buf_1
Xout_ctl_p6 ctl_p6 ctl_p6_out vddd vssd sg13g2_buf_2
Xout_ctl_p7 ctl_p7 ctl_p7_out vddd vssd sg13g2_buf_2
Xout_ctl_p8 ctl_p8 ctl_p8_out vddd vssd sg13g2_buf_2
Xout_ctl_p9 ctl_p9 ctl_p9_out vddd vssd sg13g2_buf_2
Xout_ctl_p10 ctl_p10 ctl_p10_out vddd vssd sg13g2_buf_4
Xout_ctl_p11 ctl_p11 ctl_p11_out vddd vssd sg13g2_buf_4
Xout_ctl_p12 ctl_p12 ctl_p12_out vddd vssd sg13g2_buf_4
Xout_ctl_p13 ctl_p13 ctl_p13_out vddd vssd sg13g2_buf_4
Xout_ctl_n0 ctl_n0 ctl_n0_out vddd vssd sg13g2_buf_1
Xout_ctl_n1 ctl_n1 ctl_n1_out vddd vssd sg13g2_buf_1
Xout_ctl_n2 ctl_n2 ctl_n2_out vddd vssd sg13g2_buf_1
Xout_ctl_n3 ctl_n3 ctl_n3_out vddd vssd sg13g2_buf_1
Xout_ctl_n4 ctl_n4 ctl_n4_out vddd vssd sg13g2_buf_1
Xout_ctl_n5 ctl_n5 ctl_n5_out vddd vssd sg13g2_buf_1
Xout_ctl_n6 ctl_n6 ctl_n6_out vddd vssd sg13g2_buf_2
Xout_ctl_n7 ctl_n7 ctl_n7_out vddd vssd sg13g2_buf_2
Xout_ctl_n8 ctl_n8 ctl_n8_out vddd vssd sg13g2_buf_2
Xout_ctl_n9 ctl_n9 ctl_n9_out vddd vssd sg13g2_buf_2
Xout_ctl_n10 ctl_n10 ctl_n10_out vddd vssd sg13g2_buf_4
Xout_ctl_n11 ctl_n11 ctl_n11_out vddd vssd sg13g2_buf_4
Xout_ctl_n12 ctl_n12 ctl_n12_out vddd vssd sg13g2_buf_4
Xout_ctl_n13 ctl_n13 ctl_n13_out vddd vssd sg13g2_buf_4

* WIRING ESTIMATES
Cest_sample sample vssd 12f
Cest_comp_clk comp_clk vssd 6f
Cest_decision decision vssd 4f
Cest_ctl_p0 ctl_p0 vssd 3f
Cest_ctl_p1 ctl_p1 vssd 3f
Cest_ctl_p2 ctl_p2 vssd 3f
Cest_ctl_p3 ctl_p3 vssd 3f
Cest_ctl_p4 ctl_p4 vssd 3f
Cest_ctl_p5 ctl_p5 vssd 3f
Cest_ctl_p6 ctl_p6 vssd 3f
Cest_ctl_p7 ctl_p7 vssd 3f
Cest_ctl_p8 ctl_p8 vssd 3f
Cest_ctl_p9 ctl_p9 vssd 3f
Cest_ctl_p10 ctl_p10 vssd 3f
Cest_ctl_p11 ctl_p11 vssd 3f
Cest_ctl_p12 ctl_p12 vssd 3f
Cest_ctl_p13 ctl_p13 vssd 3f
Cest_ctl_n0 ctl_n0 vssd 3f
Cest_ctl_n1 ctl_n1 vssd 3f
Cest_ctl_n2 ctl_n2 vssd 3f
Cest_ctl_n3 ctl_n3 vssd 3f
Cest_ctl_n4 ctl_n4 vssd 3f
Cest_ctl_n5 ctl_n5 vssd 3f
Cest_ctl_n6 ctl_n6 vssd 3f
Cest_ctl_n7 ctl_n7 vssd 3f
Cest_ctl_n8 ctl_n8 vssd 3f
Cest_ctl_n9 ctl_n9 vssd 3f
Cest_ctl_n10 ctl_n10 vssd 3f
Cest_ctl_n11 ctl_n11 vssd 3f
Cest_ctl_n12 ctl_n12 vssd 3f
Cest_ctl_n13 ctl_n13 vssd 3f
.ends wica
