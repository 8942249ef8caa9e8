// Written by make routed (flow/flow.py), the routed netlist 6_final.v
module wica_ctrl (clk,
    comp_clk,
    decision,
    dout_valid,
    request,
    rst_n,
    sample,
    scan_en,
    scan_in,
    scan_out,
    test_mode,
    ctl_n,
    ctl_p,
    dout);
 input clk;
 output comp_clk;
 input decision;
 output dout_valid;
 input request;
 input rst_n;
 output sample;
 input scan_en;
 input scan_in;
 output scan_out;
 input test_mode;
 output [13:0] ctl_n;
 output [13:0] ctl_p;
 output [7:0] dout;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire net28;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _074_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire _078_;
 wire _079_;
 wire _080_;
 wire _081_;
 wire _082_;
 wire _083_;
 wire _084_;
 wire _085_;
 wire _086_;
 wire _087_;
 wire _088_;
 wire _089_;
 wire _090_;
 wire _091_;
 wire _092_;
 wire _093_;
 wire _094_;
 wire _095_;
 wire _096_;
 wire _097_;
 wire _098_;
 wire _099_;
 wire _100_;
 wire _101_;
 wire _102_;
 wire _103_;
 wire _104_;
 wire _105_;
 wire _106_;
 wire _107_;
 wire _108_;
 wire _109_;
 wire _110_;
 wire _111_;
 wire _112_;
 wire _113_;
 wire _114_;
 wire _115_;
 wire _116_;
 wire _117_;
 wire _118_;
 wire _119_;
 wire _120_;
 wire _121_;
 wire _122_;
 wire _123_;
 wire _124_;
 wire _125_;
 wire _126_;
 wire _127_;
 wire _128_;
 wire _129_;
 wire _130_;
 wire _131_;
 wire _132_;
 wire _133_;
 wire _134_;
 wire _135_;
 wire _136_;
 wire _137_;
 wire _138_;
 wire _139_;
 wire _140_;
 wire _141_;
 wire _142_;
 wire _143_;
 wire _144_;
 wire _145_;
 wire _146_;
 wire _147_;
 wire _148_;
 wire _149_;
 wire _150_;
 wire _151_;
 wire _152_;
 wire _153_;
 wire _154_;
 wire _155_;
 wire _156_;
 wire _157_;
 wire _158_;
 wire _159_;
 wire _160_;
 wire _161_;
 wire _162_;
 wire _163_;
 wire _164_;
 wire _165_;
 wire _166_;
 wire _167_;
 wire _168_;
 wire _169_;
 wire _170_;
 wire _171_;
 wire _172_;
 wire _173_;
 wire _174_;
 wire _175_;
 wire _176_;
 wire _177_;
 wire _178_;
 wire _179_;
 wire _180_;
 wire _181_;
 wire _182_;
 wire _183_;
 wire _184_;
 wire _185_;
 wire _186_;
 wire \code[0] ;
 wire \code[1] ;
 wire \code[2] ;
 wire \code[3] ;
 wire \code[4] ;
 wire \code[5] ;
 wire \code[6] ;
 wire \code[7] ;
 wire core_clk;
 wire clknet_0_clk;
 wire core_enable;
 wire \cycle[0] ;
 wire \cycle[1] ;
 wire \cycle[2] ;
 wire fire_clk;
 wire fire_d7;
 wire fire_enable;
 wire \group_clk[0] ;
 wire \group_clk[1] ;
 wire \group_clk[2] ;
 wire \group_clk[3] ;
 wire \group_enable[0] ;
 wire \group_enable[1] ;
 wire \group_enable[2] ;
 wire \group_enable[3] ;
 wire \in_cycle[10] ;
 wire \known[1] ;
 wire \known[2] ;
 wire \known[3] ;
 wire \known[4] ;
 wire \known[5] ;
 wire \known[6] ;
 wire \next_code[7] ;
 wire \next_cycle[0] ;
 wire \next_cycle[1] ;
 wire reset_meta;
 wire reset_sync;
 wire \scan[0] ;
 wire \scan[1] ;
 wire \scan[2] ;
 wire \scan[3] ;
 wire \scan[4] ;
 wire \scan[5] ;
 wire \scan[6] ;
 wire scan_clk;
 wire test;
 wire up_n7;
 wire up_p7;
 wire verdict;
 wire net;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire net26;
 wire net27;
 wire net30;
 wire net29;
 wire net31;
 wire net32;
 wire net33;
 wire net34;
 wire net35;
 wire net36;
 wire net37;
 wire net38;
 wire net39;

 sg13g2_buf_4 _188_ (.X(_023_),
    .A(\cycle[1] ));
 sg13g2_buf_4 _189_ (.X(_024_),
    .A(net25));
 sg13g2_buf_1 _190_ (.A(net16),
    .X(_025_));
 sg13g2_inv_1 _191_ (.Y(_026_),
    .A(\cycle[2] ));
 sg13g2_buf_1 _192_ (.A(_026_),
    .X(_027_));
 sg13g2_nor2_1 _193_ (.A(net7),
    .B(net6),
    .Y(_028_));
 sg13g2_buf_1 _194_ (.A(\cycle[0] ),
    .X(_029_));
 sg13g2_nor2_1 _195_ (.A(net16),
    .B(net24),
    .Y(_030_));
 sg13g2_buf_2 _196_ (.A(_004_),
    .X(_031_));
 sg13g2_buf_4 _197_ (.X(_032_),
    .A(net15));
 sg13g2_a21oi_1 _198_ (.A1(sample),
    .A2(_030_),
    .Y(_033_),
    .B1(net5));
 sg13g2_nor2_1 _199_ (.A(_028_),
    .B(_033_),
    .Y(_005_));
 sg13g2_buf_1 _200_ (.A(up_p7),
    .X(_034_));
 sg13g2_inv_1 _201_ (.Y(ctl_p[1]),
    .A(net38));
 sg13g2_buf_1 _202_ (.A(up_n7),
    .X(_035_));
 sg13g2_inv_1 _203_ (.Y(ctl_n[1]),
    .A(net14));
 sg13g2_inv_1 _204__29 (.Y(net28),
    .A(core_clk));
 sg13g2_buf_2 _205_ (.A(\cycle[0] ),
    .X(_036_));
 sg13g2_inv_1 _206_ (.Y(_037_),
    .A(net23));
 sg13g2_a21oi_1 _207_ (.A1(net5),
    .A2(_028_),
    .Y(\next_cycle[1] ),
    .B1(_037_));
 sg13g2_buf_4 _208_ (.X(_038_),
    .A(_004_));
 sg13g2_nand2b_1 _209_ (.Y(_039_),
    .B(net13),
    .A_N(\cycle[2] ));
 sg13g2_buf_2 _210_ (.A(\cycle[2] ),
    .X(_040_));
 sg13g2_buf_2 _211_ (.A(net12),
    .X(_041_));
 sg13g2_inv_1 _212_ (.Y(_042_),
    .A(net13));
 sg13g2_nand2_1 _213_ (.Y(_043_),
    .A(net4),
    .B(_042_));
 sg13g2_nor2b_2 _214_ (.A(\cycle[0] ),
    .B_N(net25),
    .Y(_044_));
 sg13g2_a21oi_1 _215_ (.A1(_039_),
    .A2(_043_),
    .Y(\next_cycle[0] ),
    .B1(_044_));
 sg13g2_nand2b_1 _216_ (.Y(_045_),
    .B(net25),
    .A_N(\cycle[0] ));
 sg13g2_nor2_1 _217_ (.A(net5),
    .B(_045_),
    .Y(\in_cycle[10] ));
 sg13g2_inv_1 _218_ (.Y(_046_),
    .A(\code[6] ));
 sg13g2_buf_1 _219_ (.A(test),
    .X(_047_));
 sg13g2_buf_1 _220_ (.A(net11),
    .X(_048_));
 sg13g2_nor2_1 _221_ (.A(_046_),
    .B(net3),
    .Y(dout[6]));
 sg13g2_nor2b_1 _222_ (.A(net3),
    .B_N(\code[5] ),
    .Y(dout[5]));
 sg13g2_buf_1 _223_ (.A(\code[4] ),
    .X(_049_));
 sg13g2_nor2b_1 _224_ (.A(net3),
    .B_N(net10),
    .Y(dout[4]));
 sg13g2_inv_1 _225_ (.Y(_050_),
    .A(\code[3] ));
 sg13g2_nor2_1 _226_ (.A(_050_),
    .B(net3),
    .Y(dout[3]));
 sg13g2_buf_4 _227_ (.X(_051_),
    .A(\code[2] ));
 sg13g2_nor2b_1 _228_ (.A(net3),
    .B_N(net9),
    .Y(dout[2]));
 sg13g2_buf_4 _229_ (.X(_052_),
    .A(\code[1] ));
 sg13g2_nor2b_1 _230_ (.A(net3),
    .B_N(net8),
    .Y(dout[1]));
 sg13g2_inv_1 _231_ (.Y(_053_),
    .A(\code[0] ));
 sg13g2_nand2_1 _232_ (.Y(_054_),
    .A(net11),
    .B(verdict));
 sg13g2_o21ai_1 _233_ (.B1(_054_),
    .Y(dout[0]),
    .A1(_053_),
    .A2(net3));
 sg13g2_nor2_1 _234_ (.A(_050_),
    .B(net9),
    .Y(_055_));
 sg13g2_or2_1 _235_ (.X(_056_),
    .B(_004_),
    .A(\cycle[0] ));
 sg13g2_nand3b_1 _236_ (.B(\cycle[2] ),
    .C(net25),
    .Y(_057_),
    .A_N(_004_));
 sg13g2_nand4_1 _237_ (.B(_039_),
    .C(_056_),
    .A(_045_),
    .Y(_058_),
    .D(_057_));
 sg13g2_mux2_1 _238_ (.A0(_055_),
    .A1(net9),
    .S(_058_),
    .X(_059_));
 sg13g2_nand2_1 _239_ (.Y(_060_),
    .A(net23),
    .B(_042_));
 sg13g2_inv_1 _240_ (.Y(_061_),
    .A(net25));
 sg13g2_nor2_1 _241_ (.A(_061_),
    .B(net12),
    .Y(_062_));
 sg13g2_nor4_1 _242_ (.A(net8),
    .B(\code[0] ),
    .C(_060_),
    .D(_062_),
    .Y(_063_));
 sg13g2_nor2_1 _243_ (.A(net23),
    .B(net15),
    .Y(_064_));
 sg13g2_a21oi_1 _244_ (.A1(net5),
    .A2(_045_),
    .Y(_065_),
    .B1(_064_));
 sg13g2_nor2b_1 _245_ (.A(net13),
    .B_N(net25),
    .Y(_066_));
 sg13g2_nand4_1 _246_ (.B(net8),
    .C(_053_),
    .A(net24),
    .Y(_067_),
    .D(_066_));
 sg13g2_o21ai_1 _247_ (.B1(_067_),
    .Y(_068_),
    .A1(_053_),
    .A2(_065_));
 sg13g2_a22oi_1 _248_ (.Y(_069_),
    .B1(_068_),
    .B2(net6),
    .A2(_063_),
    .A1(_059_));
 sg13g2_nor2_1 _249_ (.A(\code[5] ),
    .B(net10),
    .Y(_070_));
 sg13g2_nand2b_1 _250_ (.Y(_071_),
    .B(net25),
    .A_N(\code[4] ));
 sg13g2_nand2b_1 _251_ (.Y(_072_),
    .B(net23),
    .A_N(\cycle[2] ));
 sg13g2_a21oi_1 _252_ (.A1(_042_),
    .A2(_071_),
    .Y(_073_),
    .B1(_072_));
 sg13g2_a21o_1 _253_ (.A2(\code[4] ),
    .A1(\cycle[2] ),
    .B1(_023_),
    .X(_074_));
 sg13g2_a21oi_1 _254_ (.A1(net15),
    .A2(_074_),
    .Y(_075_),
    .B1(net23));
 sg13g2_or3_1 _255_ (.A(_070_),
    .B(_073_),
    .C(_075_),
    .X(_076_));
 sg13g2_nand3_1 _256_ (.B(net15),
    .C(_044_),
    .A(\code[6] ),
    .Y(_077_));
 sg13g2_and2_1 _257_ (.A(\cycle[0] ),
    .B(net13),
    .X(_078_));
 sg13g2_a21oi_1 _258_ (.A1(net25),
    .A2(net13),
    .Y(_079_),
    .B1(net23));
 sg13g2_o21ai_1 _259_ (.B1(net12),
    .Y(_080_),
    .A1(_078_),
    .A2(_079_));
 sg13g2_nor3_1 _260_ (.A(net12),
    .B(net10),
    .C(_044_),
    .Y(_081_));
 sg13g2_nor4_1 _261_ (.A(\code[3] ),
    .B(net9),
    .C(net8),
    .D(\code[0] ),
    .Y(_082_));
 sg13g2_o21ai_1 _262_ (.B1(_082_),
    .Y(_083_),
    .A1(net10),
    .A2(_056_));
 sg13g2_a221oi_1 _263_ (.B2(net5),
    .C1(_083_),
    .B1(_081_),
    .A1(_077_),
    .Y(_084_),
    .A2(_080_));
 sg13g2_nand2b_1 _264_ (.Y(_085_),
    .B(\code[7] ),
    .A_N(\code[6] ));
 sg13g2_and2_1 _265_ (.A(\cycle[2] ),
    .B(net13),
    .X(_086_));
 sg13g2_a22oi_1 _266_ (.Y(_087_),
    .B1(_085_),
    .B2(_086_),
    .A2(_066_),
    .A1(_026_));
 sg13g2_or3_1 _267_ (.A(_037_),
    .B(\code[5] ),
    .C(_087_),
    .X(_088_));
 sg13g2_nor2b_1 _268_ (.A(_038_),
    .B_N(\cycle[0] ),
    .Y(_089_));
 sg13g2_nor2b_1 _269_ (.A(net23),
    .B_N(net13),
    .Y(_090_));
 sg13g2_a22oi_1 _270_ (.Y(_091_),
    .B1(_090_),
    .B2(net12),
    .A2(_085_),
    .A1(_089_));
 sg13g2_or3_1 _271_ (.A(net16),
    .B(\code[5] ),
    .C(_091_),
    .X(_092_));
 sg13g2_nand4_1 _272_ (.B(_084_),
    .C(_088_),
    .A(_076_),
    .Y(_093_),
    .D(_092_));
 sg13g2_and2_1 _273_ (.A(net11),
    .B(_093_),
    .X(_094_));
 sg13g2_a221oi_1 _274_ (.B2(_094_),
    .C1(_078_),
    .B1(_069_),
    .A1(net6),
    .Y(fire_enable),
    .A2(_030_));
 sg13g2_buf_4 _275_ (.X(_095_),
    .A(net30));
 sg13g2_nand2_1 _276_ (.Y(_096_),
    .A(net12),
    .B(net24));
 sg13g2_nand2b_1 _277_ (.Y(_097_),
    .B(net15),
    .A_N(test));
 sg13g2_nor2_1 _278_ (.A(_096_),
    .B(_097_),
    .Y(_098_));
 sg13g2_mux2_1 _279_ (.A0(\code[7] ),
    .A1(net26),
    .S(_098_),
    .X(_099_));
 sg13g2_nand2b_1 _280_ (.Y(_100_),
    .B(sample),
    .A_N(net15));
 sg13g2_nor3_1 _281_ (.A(net16),
    .B(net4),
    .C(_100_),
    .Y(_101_));
 sg13g2_nand2_2 _282_ (.Y(_102_),
    .A(test_mode),
    .B(_101_));
 sg13g2_mux2_1 _283_ (.A0(scan_out),
    .A1(_099_),
    .S(_102_),
    .X(\next_code[7] ));
 sg13g2_inv_1 _284_ (.Y(_103_),
    .A(\next_code[7] ));
 sg13g2_nand2_1 _285_ (.Y(_104_),
    .A(net4),
    .B(_078_));
 sg13g2_nor2b_1 _286_ (.A(net12),
    .B_N(net15),
    .Y(_105_));
 sg13g2_nor2_1 _287_ (.A(\code[0] ),
    .B(net15),
    .Y(_106_));
 sg13g2_o21ai_1 _288_ (.B1(net24),
    .Y(_107_),
    .A1(_105_),
    .A2(_106_));
 sg13g2_a22oi_1 _289_ (.Y(_108_),
    .B1(_079_),
    .B2(_026_),
    .A2(_053_),
    .A1(_050_));
 sg13g2_nand2_1 _290_ (.Y(_109_),
    .A(_107_),
    .B(_108_));
 sg13g2_o21ai_1 _291_ (.B1(_070_),
    .Y(_110_),
    .A1(_037_),
    .A2(_046_));
 sg13g2_o21ai_1 _292_ (.B1(net12),
    .Y(_111_),
    .A1(_036_),
    .A2(net10));
 sg13g2_nand2_1 _293_ (.Y(_112_),
    .A(_061_),
    .B(_111_));
 sg13g2_nand4_1 _294_ (.B(_072_),
    .C(_110_),
    .A(net5),
    .Y(_113_),
    .D(_112_));
 sg13g2_nand3b_1 _295_ (.B(net23),
    .C(net16),
    .Y(_114_),
    .A_N(net13));
 sg13g2_a21oi_1 _296_ (.A1(net9),
    .A2(_114_),
    .Y(_115_),
    .B1(net8));
 sg13g2_a221oi_1 _297_ (.B2(_061_),
    .C1(_040_),
    .B1(_089_),
    .A1(_031_),
    .Y(_116_),
    .A2(_044_));
 sg13g2_or2_1 _298_ (.X(_117_),
    .B(_116_),
    .A(_115_));
 sg13g2_nand4_1 _299_ (.B(_109_),
    .C(_113_),
    .A(net11),
    .Y(_118_),
    .D(_117_));
 sg13g2_nor2_1 _300_ (.A(up_p7),
    .B(up_n7),
    .Y(_119_));
 sg13g2_o21ai_1 _301_ (.B1(_104_),
    .Y(_120_),
    .A1(\in_cycle[10] ),
    .A2(_119_));
 sg13g2_o21ai_1 _302_ (.B1(_120_),
    .Y(_121_),
    .A1(_104_),
    .A2(_118_));
 sg13g2_nor2_1 _303_ (.A(_103_),
    .B(_121_),
    .Y(_002_));
 sg13g2_nor2_1 _304_ (.A(_121_),
    .B(\next_code[7] ),
    .Y(_003_));
 sg13g2_nand4_1 _305_ (.B(\code[7] ),
    .C(_070_),
    .A(_046_),
    .Y(_122_),
    .D(_082_));
 sg13g2_nand2_1 _306_ (.Y(_123_),
    .A(net5),
    .B(_062_));
 sg13g2_a21oi_1 _307_ (.A1(net3),
    .A2(_122_),
    .Y(_000_),
    .B1(_123_));
 sg13g2_nand2_1 _308_ (.Y(_124_),
    .A(\code[6] ),
    .B(\known[6] ));
 sg13g2_nor2_1 _309_ (.A(net38),
    .B(_124_),
    .Y(ctl_p[13]));
 sg13g2_nand2_1 _310_ (.Y(_125_),
    .A(_046_),
    .B(\known[6] ));
 sg13g2_nor2_1 _311_ (.A(net14),
    .B(_125_),
    .Y(ctl_n[13]));
 sg13g2_nor2b_1 _312_ (.A(net8),
    .B_N(\known[1] ),
    .Y(_126_));
 sg13g2_nand2_1 _313_ (.Y(ctl_p[2]),
    .A(net38),
    .B(_126_));
 sg13g2_nor2_1 _314_ (.A(net38),
    .B(_126_),
    .Y(ctl_p[3]));
 sg13g2_nor2b_1 _315_ (.A(net9),
    .B_N(\known[2] ),
    .Y(_127_));
 sg13g2_nand2_1 _316_ (.Y(ctl_p[4]),
    .A(net38),
    .B(_127_));
 sg13g2_nor2_1 _317_ (.A(up_p7),
    .B(_127_),
    .Y(ctl_p[5]));
 sg13g2_nor2b_1 _318_ (.A(\code[3] ),
    .B_N(\known[3] ),
    .Y(_128_));
 sg13g2_nand2_1 _319_ (.Y(ctl_p[6]),
    .A(net38),
    .B(_128_));
 sg13g2_nor2_1 _320_ (.A(up_p7),
    .B(_128_),
    .Y(ctl_p[7]));
 sg13g2_nor2b_1 _321_ (.A(net10),
    .B_N(\known[4] ),
    .Y(_129_));
 sg13g2_nand2_1 _322_ (.Y(ctl_p[8]),
    .A(net38),
    .B(_129_));
 sg13g2_nor2_1 _323_ (.A(up_p7),
    .B(_129_),
    .Y(ctl_p[9]));
 sg13g2_nor2b_1 _324_ (.A(\code[5] ),
    .B_N(\known[5] ),
    .Y(_130_));
 sg13g2_nand2_1 _325_ (.Y(ctl_p[10]),
    .A(net38),
    .B(_130_));
 sg13g2_nor2_1 _326_ (.A(up_p7),
    .B(_130_),
    .Y(ctl_p[11]));
 sg13g2_nand3_1 _327_ (.B(net8),
    .C(\known[1] ),
    .A(net14),
    .Y(ctl_n[2]));
 sg13g2_a21oi_1 _328_ (.A1(_052_),
    .A2(\known[1] ),
    .Y(ctl_n[3]),
    .B1(net14));
 sg13g2_nand3_1 _329_ (.B(net9),
    .C(\known[2] ),
    .A(up_n7),
    .Y(ctl_n[4]));
 sg13g2_a21oi_1 _330_ (.A1(_051_),
    .A2(\known[2] ),
    .Y(ctl_n[5]),
    .B1(net14));
 sg13g2_nand3_1 _331_ (.B(\code[3] ),
    .C(\known[3] ),
    .A(up_n7),
    .Y(ctl_n[6]));
 sg13g2_a21oi_1 _332_ (.A1(\code[3] ),
    .A2(\known[3] ),
    .Y(ctl_n[7]),
    .B1(net14));
 sg13g2_nand3_1 _333_ (.B(net10),
    .C(\known[4] ),
    .A(up_n7),
    .Y(ctl_n[8]));
 sg13g2_a21oi_1 _334_ (.A1(_049_),
    .A2(\known[4] ),
    .Y(ctl_n[9]),
    .B1(net14));
 sg13g2_nand3_1 _335_ (.B(\code[5] ),
    .C(\known[5] ),
    .A(up_n7),
    .Y(ctl_n[10]));
 sg13g2_a21oi_1 _336_ (.A1(\code[5] ),
    .A2(\known[5] ),
    .Y(ctl_n[11]),
    .B1(net14));
 sg13g2_inv_1 _337_ (.Y(_131_),
    .A(sample));
 sg13g2_nor2_1 _338_ (.A(net16),
    .B(net4),
    .Y(_132_));
 sg13g2_inv_1 _339_ (.Y(_133_),
    .A(net19));
 sg13g2_nor3_1 _340_ (.A(_133_),
    .B(scan_en),
    .C(dout_valid),
    .Y(_134_));
 sg13g2_nand4_1 _341_ (.B(_042_),
    .C(_132_),
    .A(_131_),
    .Y(core_enable),
    .D(_134_));
 sg13g2_buf_2 _342_ (.A(_102_),
    .X(_135_));
 sg13g2_o21ai_1 _343_ (.B1(net7),
    .Y(_136_),
    .A1(_105_),
    .A2(_064_));
 sg13g2_nand4_1 _344_ (.B(_135_),
    .C(_134_),
    .A(_104_),
    .Y(\group_enable[0] ),
    .D(_136_));
 sg13g2_nor2_1 _345_ (.A(net7),
    .B(_086_),
    .Y(_137_));
 sg13g2_nand2b_1 _346_ (.Y(_138_),
    .B(net6),
    .A_N(_100_));
 sg13g2_a22oi_1 _347_ (.Y(\group_enable[1] ),
    .B1(_137_),
    .B2(_138_),
    .A2(net24),
    .A1(net7));
 sg13g2_o21ai_1 _348_ (.B1(net6),
    .Y(_139_),
    .A1(_030_),
    .A2(_078_));
 sg13g2_nand2_1 _349_ (.Y(_140_),
    .A(_047_),
    .B(_139_));
 sg13g2_a21o_1 _350_ (.A2(_093_),
    .A1(_069_),
    .B1(_140_),
    .X(_141_));
 sg13g2_inv_1 _351_ (.Y(_142_),
    .A(test));
 sg13g2_o21ai_1 _352_ (.B1(_030_),
    .Y(_143_),
    .A1(_131_),
    .A2(_142_));
 sg13g2_a21oi_1 _353_ (.A1(net16),
    .A2(net24),
    .Y(_144_),
    .B1(net5));
 sg13g2_o21ai_1 _354_ (.B1(_144_),
    .Y(_145_),
    .A1(net4),
    .A2(_143_));
 sg13g2_nand3_1 _355_ (.B(_141_),
    .C(_145_),
    .A(_135_),
    .Y(\group_enable[2] ));
 sg13g2_a21oi_1 _356_ (.A1(net6),
    .A2(_089_),
    .Y(_146_),
    .B1(net7));
 sg13g2_o21ai_1 _357_ (.B1(_135_),
    .Y(\group_enable[3] ),
    .A1(_086_),
    .A2(_146_));
 sg13g2_nand2_1 _358_ (.Y(ctl_p[12]),
    .A(_034_),
    .B(_124_));
 sg13g2_nand2_1 _359_ (.Y(ctl_n[12]),
    .A(_035_),
    .B(_125_));
 sg13g2_a21o_1 _360_ (.A2(fire_clk),
    .A1(net21),
    .B1(fire_d7),
    .X(comp_clk));
 sg13g2_nor2_1 _361_ (.A(net4),
    .B(scan_en),
    .Y(_147_));
 sg13g2_a21oi_1 _362_ (.A1(request),
    .A2(_147_),
    .Y(_148_),
    .B1(_078_));
 sg13g2_nand2_1 _363_ (.Y(_149_),
    .A(net6),
    .B(_090_));
 sg13g2_o21ai_1 _364_ (.B1(_149_),
    .Y(_001_),
    .A1(net7),
    .A2(_148_));
 sg13g2_nor2b_1 _365_ (.A(_048_),
    .B_N(\code[7] ),
    .Y(dout[7]));
 sg13g2_nand2_1 _366_ (.Y(_150_),
    .A(_066_),
    .B(_118_));
 sg13g2_nand2_1 _367_ (.Y(_151_),
    .A(net7),
    .B(_042_));
 sg13g2_nor2_1 _368_ (.A(net4),
    .B(_037_),
    .Y(_152_));
 sg13g2_o21ai_1 _369_ (.B1(\known[2] ),
    .Y(_153_),
    .A1(_151_),
    .A2(_152_));
 sg13g2_o21ai_1 _370_ (.B1(_153_),
    .Y(_007_),
    .A1(_096_),
    .A2(_150_));
 sg13g2_nor4_1 _371_ (.A(_061_),
    .B(net6),
    .C(net11),
    .D(_060_),
    .Y(_154_));
 sg13g2_mux2_1 _372_ (.A0(net9),
    .A1(net26),
    .S(_154_),
    .X(_155_));
 sg13g2_mux2_1 _373_ (.A0(\scan[2] ),
    .A1(_155_),
    .S(_135_),
    .X(_008_));
 sg13g2_nand3_1 _374_ (.B(_142_),
    .C(_064_),
    .A(net4),
    .Y(_156_));
 sg13g2_mux2_1 _375_ (.A0(net26),
    .A1(net10),
    .S(_156_),
    .X(_157_));
 sg13g2_mux2_1 _376_ (.A0(\scan[4] ),
    .A1(_157_),
    .S(_135_),
    .X(_009_));
 sg13g2_mux2_1 _377_ (.A0(net34),
    .A1(verdict),
    .S(_141_),
    .X(_010_));
 sg13g2_nor4_1 _378_ (.A(\scan[2] ),
    .B(\scan[1] ),
    .C(\scan[0] ),
    .D(scan_out),
    .Y(_158_));
 sg13g2_nor4_1 _379_ (.A(\scan[6] ),
    .B(\scan[5] ),
    .C(\scan[4] ),
    .D(\scan[3] ),
    .Y(_159_));
 sg13g2_nand2_1 _380_ (.Y(_160_),
    .A(_158_),
    .B(_159_));
 sg13g2_nand3_1 _381_ (.B(_101_),
    .C(_160_),
    .A(test_mode),
    .Y(_161_));
 sg13g2_o21ai_1 _382_ (.B1(_161_),
    .Y(_011_),
    .A1(_142_),
    .A2(_101_));
 sg13g2_nand2_1 _383_ (.Y(_162_),
    .A(net16),
    .B(_026_));
 sg13g2_nor3_1 _384_ (.A(net11),
    .B(_056_),
    .C(_162_),
    .Y(_163_));
 sg13g2_nand2_1 _385_ (.Y(_164_),
    .A(net26),
    .B(_163_));
 sg13g2_o21ai_1 _386_ (.B1(_164_),
    .Y(_165_),
    .A1(_053_),
    .A2(_163_));
 sg13g2_mux2_1 _387_ (.A0(\scan[0] ),
    .A1(_165_),
    .S(_135_),
    .X(_012_));
 sg13g2_inv_1 _388_ (.Y(_166_),
    .A(\known[6] ));
 sg13g2_nand3_1 _389_ (.B(_044_),
    .C(_118_),
    .A(_032_),
    .Y(_167_));
 sg13g2_o21ai_1 _390_ (.B1(_167_),
    .Y(_013_),
    .A1(_166_),
    .A2(_044_));
 sg13g2_nand3_1 _391_ (.B(_064_),
    .C(_118_),
    .A(_028_),
    .Y(_168_));
 sg13g2_o21ai_1 _392_ (.B1(\known[4] ),
    .Y(_169_),
    .A1(_056_),
    .A2(_132_));
 sg13g2_nand2_1 _393_ (.Y(_014_),
    .A(_168_),
    .B(_169_));
 sg13g2_nor2_1 _394_ (.A(_045_),
    .B(_097_),
    .Y(_170_));
 sg13g2_mux2_1 _395_ (.A0(\code[6] ),
    .A1(net26),
    .S(_170_),
    .X(_171_));
 sg13g2_mux2_1 _396_ (.A0(\scan[6] ),
    .A1(_171_),
    .S(_135_),
    .X(_015_));
 sg13g2_nor3_1 _397_ (.A(net11),
    .B(_060_),
    .C(_162_),
    .Y(_172_));
 sg13g2_mux2_1 _398_ (.A0(net8),
    .A1(net26),
    .S(_172_),
    .X(_173_));
 sg13g2_mux2_1 _399_ (.A0(\scan[1] ),
    .A1(_173_),
    .S(_102_),
    .X(_016_));
 sg13g2_nor3_1 _400_ (.A(_024_),
    .B(net11),
    .C(_060_),
    .Y(_174_));
 sg13g2_nand2_1 _401_ (.Y(_175_),
    .A(net31),
    .B(_174_));
 sg13g2_o21ai_1 _402_ (.B1(net32),
    .Y(_176_),
    .A1(_050_),
    .A2(_174_));
 sg13g2_mux2_1 _403_ (.A0(\scan[3] ),
    .A1(net33),
    .S(_102_),
    .X(_017_));
 sg13g2_nand2_1 _404_ (.Y(_177_),
    .A(_061_),
    .B(_041_));
 sg13g2_nor2_1 _405_ (.A(net24),
    .B(_177_),
    .Y(_178_));
 sg13g2_a22oi_1 _406_ (.Y(_179_),
    .B1(_118_),
    .B2(_178_),
    .A2(\known[5] ),
    .A1(net7));
 sg13g2_o21ai_1 _407_ (.B1(\known[5] ),
    .Y(_180_),
    .A1(_029_),
    .A2(_137_));
 sg13g2_o21ai_1 _408_ (.B1(_180_),
    .Y(_018_),
    .A1(_042_),
    .A2(_179_));
 sg13g2_a22oi_1 _409_ (.Y(_181_),
    .B1(_089_),
    .B2(_118_),
    .A2(\known[3] ),
    .A1(_037_));
 sg13g2_nand2b_1 _410_ (.Y(_182_),
    .B(\known[3] ),
    .A_N(_144_));
 sg13g2_o21ai_1 _411_ (.B1(_182_),
    .Y(_019_),
    .A1(_025_),
    .A2(_181_));
 sg13g2_nor3_1 _412_ (.A(net24),
    .B(_177_),
    .C(_097_),
    .Y(_183_));
 sg13g2_mux2_1 _413_ (.A0(\code[5] ),
    .A1(net26),
    .S(_183_),
    .X(_184_));
 sg13g2_mux2_1 _414_ (.A0(\scan[5] ),
    .A1(_184_),
    .S(_102_),
    .X(_020_));
 sg13g2_nor2_1 _415_ (.A(_027_),
    .B(_037_),
    .Y(_185_));
 sg13g2_o21ai_1 _416_ (.B1(\known[1] ),
    .Y(_186_),
    .A1(_151_),
    .A2(_185_));
 sg13g2_o21ai_1 _417_ (.B1(_186_),
    .Y(_021_),
    .A1(_072_),
    .A2(_150_));
 sg13g2_inv_1 _418__28 (.Y(net27),
    .A(clknet_0_clk));
 sg13g2_o21ai_1 _419_ (.B1(_177_),
    .Y(_022_),
    .A1(_061_),
    .A2(_042_));
 sg13g2_dfrbpq_1 _420_ (.RESET_B(net21),
    .D(_022_),
    .Q(\cycle[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_buf_1 _422_ (.A(net),
    .X(ctl_n[0]));
 sg13g2_tiehi _422__1 (.L_HI(net));
 sg13g2_buf_1 _423_ (.A(net1),
    .X(ctl_p[0]));
 sg13g2_tiehi _423__2 (.L_HI(net1));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \code[0]$_DFFE_PN0P_  (.RESET_B(net17),
    .D(_012_),
    .Q(\code[0] ),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \code[1]$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_016_),
    .Q(\code[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[2]$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_008_),
    .Q(\code[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[3]$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_017_),
    .Q(\code[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_2 \code[4]$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_009_),
    .Q(\code[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \code[5]$_DFFE_PN0P_  (.RESET_B(net17),
    .D(_020_),
    .Q(\code[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[6]$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_015_),
    .Q(\code[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[7]$_DFF_PN0_  (.RESET_B(net19),
    .D(\next_code[7] ),
    .Q(\code[7] ),
    .CLK(\group_clk[0] ));
 sg13g2_lgcp_1 core_gate (.GATE(core_enable),
    .CLK(clknet_0_clk),
    .GCLK(core_clk));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.RESET_B(net21),
    .D(\next_cycle[0] ),
    .Q(\cycle[0] ),
    .CLK(core_clk));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.RESET_B(net21),
    .D(\next_cycle[1] ),
    .Q(\cycle[1] ),
    .CLK(core_clk));
 sg13g2_dfrbpq_1 \cycle[3]$_DFF_PN1_  (.RESET_B(net19),
    .D(_005_),
    .Q(_004_),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \dout_valid$_DFF_PN0_  (.RESET_B(net19),
    .D(\in_cycle[10] ),
    .Q(dout_valid),
    .CLK(\group_clk[0] ));
 sg13g2_buf_1 fanout10 (.A(_051_),
    .X(net9));
 sg13g2_buf_2 fanout11 (.A(_049_),
    .X(net10));
 sg13g2_buf_1 fanout12 (.A(_047_),
    .X(net11));
 sg13g2_buf_1 fanout13 (.A(_040_),
    .X(net12));
 sg13g2_buf_1 fanout14 (.A(_038_),
    .X(net13));
 sg13g2_buf_1 fanout15 (.A(_035_),
    .X(net14));
 sg13g2_buf_1 fanout16 (.A(_031_),
    .X(net15));
 sg13g2_buf_1 fanout17 (.A(_024_),
    .X(net16));
 sg13g2_buf_1 fanout18 (.A(net18),
    .X(net17));
 sg13g2_buf_1 fanout19 (.A(net20),
    .X(net18));
 sg13g2_buf_1 fanout20 (.A(net20),
    .X(net19));
 sg13g2_buf_1 fanout21 (.A(net22),
    .X(net20));
 sg13g2_buf_1 fanout22 (.A(net22),
    .X(net21));
 sg13g2_buf_1 fanout23 (.A(reset_sync),
    .X(net22));
 sg13g2_buf_1 fanout24 (.A(_036_),
    .X(net23));
 sg13g2_buf_1 fanout25 (.A(_029_),
    .X(net24));
 sg13g2_buf_1 fanout26 (.A(_023_),
    .X(net25));
 sg13g2_buf_1 fanout27 (.A(net31),
    .X(net26));
 sg13g2_buf_1 fanout39 (.A(_034_),
    .X(net38));
 sg13g2_buf_1 fanout4 (.A(_048_),
    .X(net3));
 sg13g2_buf_1 fanout5 (.A(_041_),
    .X(net4));
 sg13g2_buf_1 fanout6 (.A(_032_),
    .X(net5));
 sg13g2_buf_1 fanout7 (.A(_027_),
    .X(net6));
 sg13g2_buf_1 fanout8 (.A(_025_),
    .X(net7));
 sg13g2_buf_1 fanout9 (.A(_052_),
    .X(net8));
 sg13g2_dfrbpq_1 \fire_d7$_DFF_PN0_  (.RESET_B(net21),
    .D(_000_),
    .Q(fire_d7),
    .CLK(core_clk));
 sg13g2_lgcp_1 fire_gate (.GATE(fire_enable),
    .CLK(net28),
    .GCLK(fire_clk));
 sg13g2_lgcp_1 \group_gate[0]  (.GATE(\group_enable[0] ),
    .CLK(core_clk),
    .GCLK(\group_clk[0] ));
 sg13g2_lgcp_1 \group_gate[1]  (.GATE(\group_enable[1] ),
    .CLK(core_clk),
    .GCLK(\group_clk[1] ));
 sg13g2_lgcp_1 \group_gate[2]  (.GATE(\group_enable[2] ),
    .CLK(core_clk),
    .GCLK(\group_clk[2] ));
 sg13g2_lgcp_1 \group_gate[3]  (.GATE(\group_enable[3] ),
    .CLK(core_clk),
    .GCLK(\group_clk[3] ));
 sg13g2_buf_1 hold30 (.A(net35),
    .X(net29));
 sg13g2_buf_1 hold31 (.A(decision),
    .X(net30));
 sg13g2_buf_1 hold32 (.A(_095_),
    .X(net31));
 sg13g2_buf_1 hold33 (.A(_175_),
    .X(net32));
 sg13g2_buf_1 hold34 (.A(_176_),
    .X(net33));
 sg13g2_buf_1 hold35 (.A(net26),
    .X(net34));
 sg13g2_buf_1 hold36 (.A(net37),
    .X(net35));
 sg13g2_buf_1 hold37 (.A(net29),
    .X(net36));
 sg13g2_buf_1 hold38 (.A(net39),
    .X(net37));
 sg13g2_buf_1 hold40 (.A(scan_in),
    .X(net39));
 sg13g2_dfrbpq_1 \known[1]$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_021_),
    .Q(\known[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[2]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_007_),
    .Q(\known[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[3]$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_019_),
    .Q(\known[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[4]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_014_),
    .Q(\known[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[5]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_018_),
    .Q(\known[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \known[6]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_013_),
    .Q(\known[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \reset_meta$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net2),
    .Q(reset_meta),
    .CLK(\group_clk[0] ));
 sg13g2_tiehi \reset_meta$_DFF_PN0__3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \reset_sync$_DFF_PN0_  (.RESET_B(rst_n),
    .D(reset_meta),
    .Q(reset_sync),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \sample$_DFF_NN0_  (.RESET_B(net19),
    .D(_001_),
    .Q(sample),
    .CLK(net27));
 sg13g2_dfrbpq_1 \scan[0]$_DFF_PN0_  (.RESET_B(net17),
    .D(net36),
    .Q(\scan[0] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[1]$_DFF_PN0_  (.RESET_B(net17),
    .D(\scan[0] ),
    .Q(\scan[1] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[2]$_DFF_PN0_  (.RESET_B(net17),
    .D(\scan[1] ),
    .Q(\scan[2] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[3]$_DFF_PN0_  (.RESET_B(net17),
    .D(\scan[2] ),
    .Q(\scan[3] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[4]$_DFF_PN0_  (.RESET_B(net17),
    .D(\scan[3] ),
    .Q(\scan[4] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[5]$_DFF_PN0_  (.RESET_B(net17),
    .D(\scan[4] ),
    .Q(\scan[5] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[6]$_DFF_PN0_  (.RESET_B(net18),
    .D(\scan[5] ),
    .Q(\scan[6] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[7]$_DFF_PN0_  (.RESET_B(net18),
    .D(\scan[6] ),
    .Q(scan_out),
    .CLK(scan_clk));
 sg13g2_lgcp_1 scan_gate (.GATE(scan_en),
    .CLK(\group_clk[0] ),
    .GCLK(scan_clk));
 sg13g2_dfrbpq_1 \test$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_011_),
    .Q(test),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_2 \up_n7$_DFF_PN0_  (.RESET_B(net19),
    .D(_002_),
    .Q(up_n7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_2 \up_p7$_DFF_PN0_  (.RESET_B(net19),
    .D(_003_),
    .Q(up_p7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \verdict$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_010_),
    .Q(verdict),
    .CLK(\group_clk[2] ));
endmodule
