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
 wire _006_;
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
 wire clknet_0_clk;
 wire \code[0] ;
 wire \code[1] ;
 wire \code[2] ;
 wire \code[3] ;
 wire \code[4] ;
 wire \code[5] ;
 wire \code[6] ;
 wire \code[7] ;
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
 wire net28;
 wire net29;
 wire net30;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net31;
 wire net32;
 wire net33;
 wire net34;
 wire net35;
 wire net36;

 sg13g2_inv_1 _182__30 (.Y(net29),
    .A(clknet_1_0__leaf_clk));
 sg13g2_inv_1 _182__31 (.Y(net30),
    .A(clknet_1_1__leaf_clk));
 sg13g2_buf_4 _183_ (.X(_022_),
    .A(_004_));
 sg13g2_buf_2 _184_ (.A(net18),
    .X(_023_));
 sg13g2_buf_1 _185_ (.A(net10),
    .X(_024_));
 sg13g2_buf_4 _186_ (.X(_025_),
    .A(net32));
 sg13g2_buf_2 _187_ (.A(net27),
    .X(_026_));
 sg13g2_buf_4 _188_ (.X(_027_),
    .A(\cycle[2] ));
 sg13g2_buf_4 _189_ (.X(_028_),
    .A(net16));
 sg13g2_nor2b_2 _190_ (.A(net17),
    .B_N(net9),
    .Y(_029_));
 sg13g2_inv_1 _191_ (.Y(_030_),
    .A(\cycle[0] ));
 sg13g2_a21oi_1 _192_ (.A1(net4),
    .A2(_029_),
    .Y(\next_cycle[1] ),
    .B1(_030_));
 sg13g2_nand2b_1 _193_ (.Y(_031_),
    .B(_004_),
    .A_N(\cycle[2] ));
 sg13g2_inv_2 _194_ (.Y(_032_),
    .A(net18));
 sg13g2_nand2_1 _195_ (.Y(_033_),
    .A(net9),
    .B(net8));
 sg13g2_buf_4 _196_ (.X(_034_),
    .A(\cycle[0] ));
 sg13g2_buf_4 _197_ (.X(_035_),
    .A(_034_));
 sg13g2_nor2b_1 _198_ (.A(net15),
    .B_N(net27),
    .Y(_036_));
 sg13g2_a21oi_1 _199_ (.A1(_031_),
    .A2(_033_),
    .Y(\next_cycle[0] ),
    .B1(_036_));
 sg13g2_nand2b_2 _200_ (.Y(_037_),
    .B(net32),
    .A_N(\cycle[0] ));
 sg13g2_nor2_1 _201_ (.A(net4),
    .B(net33),
    .Y(\in_cycle[10] ));
 sg13g2_buf_1 _202_ (.A(test),
    .X(_038_));
 sg13g2_buf_1 _203_ (.A(net14),
    .X(_039_));
 sg13g2_inv_1 _204_ (.Y(_040_),
    .A(\code[6] ));
 sg13g2_nor2_1 _205_ (.A(net7),
    .B(_040_),
    .Y(dout[6]));
 sg13g2_nor2b_1 _206_ (.A(net7),
    .B_N(\code[5] ),
    .Y(dout[5]));
 sg13g2_buf_2 _207_ (.A(\code[4] ),
    .X(_041_));
 sg13g2_nor2b_1 _208_ (.A(net7),
    .B_N(net13),
    .Y(dout[4]));
 sg13g2_inv_1 _209_ (.Y(_042_),
    .A(\code[3] ));
 sg13g2_nor2_1 _210_ (.A(net7),
    .B(_042_),
    .Y(dout[3]));
 sg13g2_nor2b_1 _211_ (.A(net7),
    .B_N(net25),
    .Y(dout[2]));
 sg13g2_nor2b_1 _212_ (.A(net7),
    .B_N(net26),
    .Y(dout[1]));
 sg13g2_inv_1 _213_ (.Y(_043_),
    .A(\code[0] ));
 sg13g2_nand2_1 _214_ (.Y(_044_),
    .A(net14),
    .B(verdict));
 sg13g2_o21ai_1 _215_ (.B1(_044_),
    .Y(dout[0]),
    .A1(net7),
    .A2(_043_));
 sg13g2_buf_1 _216_ (.A(net15),
    .X(_045_));
 sg13g2_nor2b_1 _217_ (.A(net13),
    .B_N(\code[5] ),
    .Y(_046_));
 sg13g2_o21ai_1 _218_ (.B1(_030_),
    .Y(_047_),
    .A1(net8),
    .A2(_046_));
 sg13g2_nand2b_2 _219_ (.Y(_048_),
    .B(_034_),
    .A_N(_004_));
 sg13g2_a21oi_1 _220_ (.A1(net17),
    .A2(_046_),
    .Y(_049_),
    .B1(_048_));
 sg13g2_a221oi_1 _221_ (.B2(net9),
    .C1(_049_),
    .B1(_047_),
    .A1(net10),
    .Y(_050_),
    .A2(_036_));
 sg13g2_nand2_1 _222_ (.Y(_051_),
    .A(_040_),
    .B(\code[7] ));
 sg13g2_or2_1 _223_ (.X(_052_),
    .B(_004_),
    .A(\cycle[0] ));
 sg13g2_nand3b_1 _224_ (.B(net16),
    .C(\cycle[1] ),
    .Y(_053_),
    .A_N(_004_));
 sg13g2_and4_1 _225_ (.A(_037_),
    .B(_031_),
    .C(_052_),
    .D(_053_),
    .X(_054_));
 sg13g2_nor2_1 _226_ (.A(net27),
    .B(net18),
    .Y(_055_));
 sg13g2_o21ai_1 _227_ (.B1(net15),
    .Y(_056_),
    .A1(net16),
    .A2(_055_));
 sg13g2_nand3b_1 _228_ (.B(net18),
    .C(net34),
    .Y(_057_),
    .A_N(_034_));
 sg13g2_or2_1 _229_ (.X(_058_),
    .B(_041_),
    .A(\code[5] ));
 sg13g2_a221oi_1 _230_ (.B2(_057_),
    .C1(_058_),
    .B1(_056_),
    .A1(_051_),
    .Y(_059_),
    .A2(_054_));
 sg13g2_nand2_1 _231_ (.Y(_060_),
    .A(net16),
    .B(net10));
 sg13g2_nand2b_1 _232_ (.Y(_061_),
    .B(_037_),
    .A_N(_060_));
 sg13g2_nand3_1 _233_ (.B(\code[6] ),
    .C(net18),
    .A(net27),
    .Y(_062_));
 sg13g2_nand3b_1 _234_ (.B(net13),
    .C(net16),
    .Y(_063_),
    .A_N(_022_));
 sg13g2_a21o_1 _235_ (.A2(_063_),
    .A1(_062_),
    .B1(net15),
    .X(_064_));
 sg13g2_or4_1 _236_ (.A(\code[3] ),
    .B(net25),
    .C(net26),
    .D(\code[0] ),
    .X(_065_));
 sg13g2_a21oi_1 _237_ (.A1(_061_),
    .A2(_064_),
    .Y(_066_),
    .B1(_065_));
 sg13g2_o21ai_1 _238_ (.B1(_066_),
    .Y(_067_),
    .A1(_050_),
    .A2(_059_));
 sg13g2_nor2_1 _239_ (.A(_042_),
    .B(net25),
    .Y(_068_));
 sg13g2_mux2_1 _240_ (.A0(net25),
    .A1(_068_),
    .S(_054_),
    .X(_069_));
 sg13g2_nand2b_1 _241_ (.Y(_070_),
    .B(_025_),
    .A_N(net16));
 sg13g2_nor3_1 _242_ (.A(net26),
    .B(\code[0] ),
    .C(_048_),
    .Y(_071_));
 sg13g2_and2_1 _243_ (.A(_070_),
    .B(_071_),
    .X(_072_));
 sg13g2_nor2_1 _244_ (.A(_034_),
    .B(net10),
    .Y(_073_));
 sg13g2_and2_1 _245_ (.A(\code[0] ),
    .B(net10),
    .X(_074_));
 sg13g2_a22oi_1 _246_ (.Y(_075_),
    .B1(_074_),
    .B2(_037_),
    .A2(_073_),
    .A1(\code[0] ));
 sg13g2_nor2b_1 _247_ (.A(net18),
    .B_N(net27),
    .Y(_076_));
 sg13g2_nand4_1 _248_ (.B(net26),
    .C(_043_),
    .A(net15),
    .Y(_077_),
    .D(_076_));
 sg13g2_a21oi_1 _249_ (.A1(_075_),
    .A2(_077_),
    .Y(_078_),
    .B1(net9));
 sg13g2_a21oi_1 _250_ (.A1(_069_),
    .A2(_072_),
    .Y(_079_),
    .B1(_078_));
 sg13g2_and2_1 _251_ (.A(_067_),
    .B(_079_),
    .X(_080_));
 sg13g2_buf_1 _252_ (.A(net9),
    .X(_081_));
 sg13g2_nor3_1 _253_ (.A(net17),
    .B(net3),
    .C(net6),
    .Y(_082_));
 sg13g2_a221oi_1 _254_ (.B2(net7),
    .C1(_082_),
    .B1(_080_),
    .A1(net6),
    .Y(fire_enable),
    .A2(net4));
 sg13g2_buf_2 _255_ (.A(decision),
    .X(_083_));
 sg13g2_nand3_1 _256_ (.B(net15),
    .C(net10),
    .A(_027_),
    .Y(_084_));
 sg13g2_nor2_1 _257_ (.A(test),
    .B(_084_),
    .Y(_085_));
 sg13g2_mux2_1 _258_ (.A0(\code[7] ),
    .A1(net28),
    .S(_085_),
    .X(_086_));
 sg13g2_nand2_1 _259_ (.Y(_087_),
    .A(sample),
    .B(net8));
 sg13g2_nor3_2 _260_ (.A(net17),
    .B(net9),
    .C(_087_),
    .Y(_088_));
 sg13g2_nand2_1 _261_ (.Y(_089_),
    .A(test_mode),
    .B(_088_));
 sg13g2_mux2_1 _262_ (.A0(scan_out),
    .A1(_086_),
    .S(_089_),
    .X(\next_code[7] ));
 sg13g2_inv_1 _263_ (.Y(_090_),
    .A(_084_));
 sg13g2_o21ai_1 _264_ (.B1(_057_),
    .Y(_091_),
    .A1(net27),
    .A2(_048_));
 sg13g2_nand3b_1 _265_ (.B(_034_),
    .C(net27),
    .Y(_092_),
    .A_N(net18));
 sg13g2_a21o_1 _266_ (.A2(_092_),
    .A1(net25),
    .B1(net26),
    .X(_093_));
 sg13g2_o21ai_1 _267_ (.B1(_093_),
    .Y(_094_),
    .A1(net9),
    .A2(_091_));
 sg13g2_or2_1 _268_ (.X(_095_),
    .B(_004_),
    .A(\code[0] ));
 sg13g2_a21o_1 _269_ (.A2(_095_),
    .A1(_031_),
    .B1(_030_),
    .X(_096_));
 sg13g2_nand2_1 _270_ (.Y(_097_),
    .A(net27),
    .B(net18));
 sg13g2_nor2_1 _271_ (.A(net16),
    .B(_034_),
    .Y(_098_));
 sg13g2_a22oi_1 _272_ (.Y(_099_),
    .B1(_097_),
    .B2(_098_),
    .A2(_043_),
    .A1(_042_));
 sg13g2_nor2_1 _273_ (.A(\code[5] ),
    .B(net13),
    .Y(_100_));
 sg13g2_nand2_1 _274_ (.Y(_101_),
    .A(_034_),
    .B(\code[6] ));
 sg13g2_o21ai_1 _275_ (.B1(net16),
    .Y(_102_),
    .A1(_034_),
    .A2(net13));
 sg13g2_a221oi_1 _276_ (.B2(_037_),
    .C1(net8),
    .B1(_102_),
    .A1(_100_),
    .Y(_103_),
    .A2(_101_));
 sg13g2_a21oi_1 _277_ (.A1(_096_),
    .A2(_099_),
    .Y(_104_),
    .B1(_103_));
 sg13g2_and3_1 _278_ (.X(_105_),
    .A(test),
    .B(_094_),
    .C(_104_));
 sg13g2_buf_4 _279_ (.X(_106_),
    .A(_105_));
 sg13g2_nor3_1 _280_ (.A(up_p7),
    .B(net31),
    .C(_090_),
    .Y(_107_));
 sg13g2_a221oi_1 _281_ (.B2(_106_),
    .C1(_107_),
    .B1(_090_),
    .A1(_032_),
    .Y(_108_),
    .A2(_036_));
 sg13g2_and2_1 _282_ (.A(\next_code[7] ),
    .B(_108_),
    .X(_002_));
 sg13g2_nor2b_1 _283_ (.A(\next_code[7] ),
    .B_N(_108_),
    .Y(_003_));
 sg13g2_inv_1 _284_ (.Y(_109_),
    .A(net14));
 sg13g2_nor3_1 _285_ (.A(_051_),
    .B(_058_),
    .C(_065_),
    .Y(_110_));
 sg13g2_nor2_1 _286_ (.A(_109_),
    .B(_110_),
    .Y(_111_));
 sg13g2_nor3_1 _287_ (.A(net8),
    .B(_070_),
    .C(_111_),
    .Y(_000_));
 sg13g2_buf_1 _288_ (.A(up_p7),
    .X(_112_));
 sg13g2_inv_1 _289_ (.Y(ctl_p[1]),
    .A(net12));
 sg13g2_nand2_1 _290_ (.Y(_113_),
    .A(\code[6] ),
    .B(\known[6] ));
 sg13g2_nor2_1 _291_ (.A(net12),
    .B(_113_),
    .Y(ctl_p[13]));
 sg13g2_buf_1 _292_ (.A(up_n7),
    .X(_114_));
 sg13g2_inv_1 _293_ (.Y(ctl_n[1]),
    .A(net11));
 sg13g2_nand2_1 _294_ (.Y(_115_),
    .A(_040_),
    .B(\known[6] ));
 sg13g2_nor2_1 _295_ (.A(net11),
    .B(_115_),
    .Y(ctl_n[13]));
 sg13g2_nor2b_1 _296_ (.A(net26),
    .B_N(\known[1] ),
    .Y(_116_));
 sg13g2_nand2_1 _297_ (.Y(ctl_p[2]),
    .A(net12),
    .B(_116_));
 sg13g2_nor2_1 _298_ (.A(net12),
    .B(_116_),
    .Y(ctl_p[3]));
 sg13g2_nor2b_1 _299_ (.A(net25),
    .B_N(\known[2] ),
    .Y(_117_));
 sg13g2_nand2_1 _300_ (.Y(ctl_p[4]),
    .A(net12),
    .B(_117_));
 sg13g2_nor2_1 _301_ (.A(up_p7),
    .B(_117_),
    .Y(ctl_p[5]));
 sg13g2_nor2b_1 _302_ (.A(\code[3] ),
    .B_N(\known[3] ),
    .Y(_118_));
 sg13g2_nand2_1 _303_ (.Y(ctl_p[6]),
    .A(net12),
    .B(_118_));
 sg13g2_nor2_1 _304_ (.A(up_p7),
    .B(_118_),
    .Y(ctl_p[7]));
 sg13g2_nor2b_1 _305_ (.A(net13),
    .B_N(\known[4] ),
    .Y(_119_));
 sg13g2_nand2_1 _306_ (.Y(ctl_p[8]),
    .A(net12),
    .B(_119_));
 sg13g2_nor2_1 _307_ (.A(up_p7),
    .B(_119_),
    .Y(ctl_p[9]));
 sg13g2_nor2b_1 _308_ (.A(\code[5] ),
    .B_N(\known[5] ),
    .Y(_120_));
 sg13g2_nand2_1 _309_ (.Y(ctl_p[10]),
    .A(net12),
    .B(_120_));
 sg13g2_nor2_1 _310_ (.A(up_p7),
    .B(_120_),
    .Y(ctl_p[11]));
 sg13g2_nand3_1 _311_ (.B(\known[1] ),
    .C(net11),
    .A(net26),
    .Y(ctl_n[2]));
 sg13g2_a21oi_1 _312_ (.A1(net26),
    .A2(\known[1] ),
    .Y(ctl_n[3]),
    .B1(net11));
 sg13g2_nand3_1 _313_ (.B(\known[2] ),
    .C(net31),
    .A(net25),
    .Y(ctl_n[4]));
 sg13g2_a21oi_1 _314_ (.A1(net25),
    .A2(\known[2] ),
    .Y(ctl_n[5]),
    .B1(net11));
 sg13g2_nand3_1 _315_ (.B(\known[3] ),
    .C(net31),
    .A(\code[3] ),
    .Y(ctl_n[6]));
 sg13g2_a21oi_1 _316_ (.A1(\code[3] ),
    .A2(\known[3] ),
    .Y(ctl_n[7]),
    .B1(net11));
 sg13g2_nand3_1 _317_ (.B(\known[4] ),
    .C(net31),
    .A(net13),
    .Y(ctl_n[8]));
 sg13g2_a21oi_1 _318_ (.A1(net13),
    .A2(\known[4] ),
    .Y(ctl_n[9]),
    .B1(net11));
 sg13g2_nand3_1 _319_ (.B(\known[5] ),
    .C(net31),
    .A(\code[5] ),
    .Y(ctl_n[10]));
 sg13g2_a21oi_1 _320_ (.A1(\code[5] ),
    .A2(\known[5] ),
    .Y(ctl_n[11]),
    .B1(net11));
 sg13g2_buf_4 _321_ (.X(_121_),
    .A(_089_));
 sg13g2_buf_1 _322_ (.A(net17),
    .X(_122_));
 sg13g2_nand2_1 _323_ (.Y(_123_),
    .A(_031_),
    .B(_052_));
 sg13g2_nand2_1 _324_ (.Y(_124_),
    .A(net5),
    .B(_123_));
 sg13g2_nor2b_1 _325_ (.A(dout_valid),
    .B_N(net21),
    .Y(_125_));
 sg13g2_nand4_1 _326_ (.B(_084_),
    .C(_124_),
    .A(_121_),
    .Y(\group_enable[0] ),
    .D(_125_));
 sg13g2_a21oi_1 _327_ (.A1(net3),
    .A2(net4),
    .Y(_126_),
    .B1(net5));
 sg13g2_or2_1 _328_ (.X(_127_),
    .B(_087_),
    .A(net3));
 sg13g2_a22oi_1 _329_ (.Y(\group_enable[1] ),
    .B1(_126_),
    .B2(_127_),
    .A2(net6),
    .A1(net5));
 sg13g2_o21ai_1 _330_ (.B1(sample),
    .Y(_128_),
    .A1(test_mode),
    .A2(net14));
 sg13g2_and2_1 _331_ (.A(_082_),
    .B(_128_),
    .X(_129_));
 sg13g2_a21o_1 _332_ (.A2(net6),
    .A1(net17),
    .B1(net4),
    .X(_130_));
 sg13g2_nor2_1 _333_ (.A(net17),
    .B(net15),
    .Y(_131_));
 sg13g2_a21oi_1 _334_ (.A1(net15),
    .A2(net10),
    .Y(_132_),
    .B1(_131_));
 sg13g2_o21ai_1 _335_ (.B1(net14),
    .Y(_133_),
    .A1(net9),
    .A2(_132_));
 sg13g2_a21o_1 _336_ (.A2(_079_),
    .A1(_067_),
    .B1(_133_),
    .X(_134_));
 sg13g2_o21ai_1 _337_ (.B1(_134_),
    .Y(\group_enable[2] ),
    .A1(_129_),
    .A2(_130_));
 sg13g2_nor2_1 _338_ (.A(net3),
    .B(_048_),
    .Y(_135_));
 sg13g2_a21oi_1 _339_ (.A1(net5),
    .A2(_060_),
    .Y(_136_),
    .B1(_135_));
 sg13g2_nand2_1 _340_ (.Y(\group_enable[3] ),
    .A(_121_),
    .B(_136_));
 sg13g2_nand2_1 _341_ (.Y(ctl_p[12]),
    .A(_112_),
    .B(_113_));
 sg13g2_nand2_1 _342_ (.Y(ctl_n[12]),
    .A(_114_),
    .B(_115_));
 sg13g2_or2_1 _343_ (.X(comp_clk),
    .B(fire_clk),
    .A(fire_d7));
 sg13g2_inv_1 _344_ (.Y(_137_),
    .A(request));
 sg13g2_nor3_1 _345_ (.A(net3),
    .B(_137_),
    .C(scan_en),
    .Y(_138_));
 sg13g2_a21oi_1 _346_ (.A1(net6),
    .A2(net4),
    .Y(_139_),
    .B1(_138_));
 sg13g2_nor2_1 _347_ (.A(net5),
    .B(_139_),
    .Y(_140_));
 sg13g2_nor3_1 _348_ (.A(_081_),
    .B(net6),
    .C(net8),
    .Y(_141_));
 sg13g2_or2_1 _349_ (.X(_001_),
    .B(_141_),
    .A(_140_));
 sg13g2_nor2b_1 _350_ (.A(_039_),
    .B_N(\code[7] ),
    .Y(dout[7]));
 sg13g2_nor2_1 _351_ (.A(net3),
    .B(_030_),
    .Y(_142_));
 sg13g2_nand2_1 _352_ (.Y(_143_),
    .A(_076_),
    .B(_142_));
 sg13g2_nand2_1 _353_ (.Y(_144_),
    .A(net5),
    .B(net8));
 sg13g2_and2_1 _354_ (.A(net3),
    .B(net6),
    .X(_145_));
 sg13g2_o21ai_1 _355_ (.B1(\known[1] ),
    .Y(_146_),
    .A1(_144_),
    .A2(_145_));
 sg13g2_o21ai_1 _356_ (.B1(_146_),
    .Y(_006_),
    .A1(_106_),
    .A2(_143_));
 sg13g2_nand2_1 _357_ (.Y(_147_),
    .A(_076_),
    .B(_145_));
 sg13g2_o21ai_1 _358_ (.B1(\known[2] ),
    .Y(_148_),
    .A1(_144_),
    .A2(_142_));
 sg13g2_o21ai_1 _359_ (.B1(_148_),
    .Y(_007_),
    .A1(_106_),
    .A2(_147_));
 sg13g2_nand2_1 _360_ (.Y(_149_),
    .A(net17),
    .B(_028_));
 sg13g2_nor3_1 _361_ (.A(net14),
    .B(_048_),
    .C(_149_),
    .Y(_150_));
 sg13g2_mux2_1 _362_ (.A0(\code[2] ),
    .A1(net28),
    .S(_150_),
    .X(_151_));
 sg13g2_mux2_1 _363_ (.A0(\scan[2] ),
    .A1(_151_),
    .S(_121_),
    .X(_008_));
 sg13g2_nor2_1 _364_ (.A(_035_),
    .B(test),
    .Y(_152_));
 sg13g2_nor2b_1 _365_ (.A(_033_),
    .B_N(_152_),
    .Y(_153_));
 sg13g2_mux2_1 _366_ (.A0(_041_),
    .A1(net35),
    .S(_153_),
    .X(_154_));
 sg13g2_mux2_1 _367_ (.A0(\scan[4] ),
    .A1(_154_),
    .S(_121_),
    .X(_009_));
 sg13g2_mux2_1 _368_ (.A0(net36),
    .A1(verdict),
    .S(_134_),
    .X(_010_));
 sg13g2_nor4_1 _369_ (.A(\scan[2] ),
    .B(\scan[1] ),
    .C(\scan[0] ),
    .D(scan_out),
    .Y(_155_));
 sg13g2_nor4_1 _370_ (.A(\scan[6] ),
    .B(\scan[5] ),
    .C(\scan[4] ),
    .D(\scan[3] ),
    .Y(_156_));
 sg13g2_nand2_1 _371_ (.Y(_157_),
    .A(_155_),
    .B(_156_));
 sg13g2_nand3_1 _372_ (.B(_088_),
    .C(_157_),
    .A(test_mode),
    .Y(_158_));
 sg13g2_o21ai_1 _373_ (.B1(_158_),
    .Y(_011_),
    .A1(_109_),
    .A2(_088_));
 sg13g2_nand2_1 _374_ (.Y(_159_),
    .A(\known[6] ),
    .B(_037_));
 sg13g2_o21ai_1 _375_ (.B1(_159_),
    .Y(_012_),
    .A1(_057_),
    .A2(_106_));
 sg13g2_nand2_1 _376_ (.Y(_160_),
    .A(_029_),
    .B(_073_));
 sg13g2_nor2_1 _377_ (.A(net5),
    .B(net3),
    .Y(_161_));
 sg13g2_o21ai_1 _378_ (.B1(\known[4] ),
    .Y(_162_),
    .A1(_052_),
    .A2(_161_));
 sg13g2_o21ai_1 _379_ (.B1(_162_),
    .Y(_013_),
    .A1(_106_),
    .A2(_160_));
 sg13g2_nor4_1 _380_ (.A(_045_),
    .B(test),
    .C(net10),
    .D(_070_),
    .Y(_163_));
 sg13g2_mux2_1 _381_ (.A0(\code[0] ),
    .A1(net36),
    .S(_163_),
    .X(_164_));
 sg13g2_mux2_1 _382_ (.A0(\scan[0] ),
    .A1(_164_),
    .S(_121_),
    .X(_014_));
 sg13g2_nor3_1 _383_ (.A(net14),
    .B(_032_),
    .C(_037_),
    .Y(_165_));
 sg13g2_mux2_1 _384_ (.A0(\code[6] ),
    .A1(net28),
    .S(_165_),
    .X(_166_));
 sg13g2_mux2_1 _385_ (.A0(\scan[6] ),
    .A1(_166_),
    .S(_121_),
    .X(_015_));
 sg13g2_nor3_1 _386_ (.A(net14),
    .B(_048_),
    .C(_070_),
    .Y(_167_));
 sg13g2_mux2_1 _387_ (.A0(\code[1] ),
    .A1(net28),
    .S(_167_),
    .X(_168_));
 sg13g2_mux2_1 _388_ (.A0(\scan[1] ),
    .A1(_168_),
    .S(_121_),
    .X(_016_));
 sg13g2_nor3_1 _389_ (.A(_026_),
    .B(_038_),
    .C(_048_),
    .Y(_169_));
 sg13g2_nand2_1 _390_ (.Y(_170_),
    .A(net28),
    .B(_169_));
 sg13g2_o21ai_1 _391_ (.B1(_170_),
    .Y(_171_),
    .A1(_042_),
    .A2(_169_));
 sg13g2_mux2_1 _392_ (.A0(\scan[3] ),
    .A1(_171_),
    .S(_089_),
    .X(_017_));
 sg13g2_o21ai_1 _393_ (.B1(\known[5] ),
    .Y(_172_),
    .A1(net6),
    .A2(_126_));
 sg13g2_nand2_1 _394_ (.Y(_173_),
    .A(_030_),
    .B(_029_));
 sg13g2_or3_1 _395_ (.A(net8),
    .B(_106_),
    .C(_173_),
    .X(_174_));
 sg13g2_nand3_1 _396_ (.B(net4),
    .C(\known[5] ),
    .A(net5),
    .Y(_175_));
 sg13g2_nand3_1 _397_ (.B(_174_),
    .C(_175_),
    .A(_172_),
    .Y(_018_));
 sg13g2_nor4_1 _398_ (.A(_122_),
    .B(_030_),
    .C(net4),
    .D(_106_),
    .Y(_176_));
 sg13g2_o21ai_1 _399_ (.B1(\known[3] ),
    .Y(_177_),
    .A1(_131_),
    .A2(_130_));
 sg13g2_nand2b_1 _400_ (.Y(_019_),
    .B(_177_),
    .A_N(_176_));
 sg13g2_nand3_1 _401_ (.B(_029_),
    .C(_152_),
    .A(_023_),
    .Y(_178_));
 sg13g2_mux2_1 _402_ (.A0(_083_),
    .A1(\code[5] ),
    .S(_178_),
    .X(_179_));
 sg13g2_mux2_1 _403_ (.A0(\scan[5] ),
    .A1(_179_),
    .S(_089_),
    .X(_020_));
 sg13g2_a21oi_1 _404_ (.A1(sample),
    .A2(_131_),
    .Y(_180_),
    .B1(_024_));
 sg13g2_nor2_1 _405_ (.A(_029_),
    .B(_180_),
    .Y(_005_));
 sg13g2_nand2b_1 _406_ (.Y(_021_),
    .B(_097_),
    .A_N(_029_));
 sg13g2_dfrbpq_1 _407_ (.RESET_B(net19),
    .D(_021_),
    .Q(\cycle[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_buf_1 _409_ (.A(net),
    .X(ctl_n[0]));
 sg13g2_tiehi _409__1 (.L_HI(net));
 sg13g2_buf_1 _410_ (.A(net1),
    .X(ctl_p[0]));
 sg13g2_tiehi _410__2 (.L_HI(net1));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \code[0]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_014_),
    .Q(\code[0] ),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \code[1]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_016_),
    .Q(\code[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[2]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_008_),
    .Q(\code[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[3]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_017_),
    .Q(\code[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \code[4]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_009_),
    .Q(\code[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \code[5]$_DFFE_PN0P_  (.RESET_B(net23),
    .D(_020_),
    .Q(\code[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[6]$_DFFE_PN0P_  (.RESET_B(net23),
    .D(_015_),
    .Q(\code[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[7]$_DFF_PN0_  (.RESET_B(net23),
    .D(\next_code[7] ),
    .Q(\code[7] ),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.RESET_B(net19),
    .D(\next_cycle[0] ),
    .Q(\cycle[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.RESET_B(net19),
    .D(\next_cycle[1] ),
    .Q(\cycle[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[3]$_DFF_PN1_  (.RESET_B(net19),
    .D(_005_),
    .Q(_004_),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \dout_valid$_DFF_PN0_  (.RESET_B(net21),
    .D(\in_cycle[10] ),
    .Q(dout_valid),
    .CLK(\group_clk[0] ));
 sg13g2_buf_1 fanout10 (.A(_028_),
    .X(net9));
 sg13g2_buf_1 fanout11 (.A(_023_),
    .X(net10));
 sg13g2_buf_2 fanout12 (.A(_114_),
    .X(net11));
 sg13g2_buf_1 fanout13 (.A(_112_),
    .X(net12));
 sg13g2_buf_2 fanout14 (.A(_041_),
    .X(net13));
 sg13g2_buf_1 fanout15 (.A(_038_),
    .X(net14));
 sg13g2_buf_1 fanout16 (.A(_035_),
    .X(net15));
 sg13g2_buf_1 fanout17 (.A(_027_),
    .X(net16));
 sg13g2_buf_1 fanout18 (.A(_026_),
    .X(net17));
 sg13g2_buf_1 fanout19 (.A(_022_),
    .X(net18));
 sg13g2_buf_1 fanout20 (.A(net24),
    .X(net19));
 sg13g2_buf_1 fanout21 (.A(net24),
    .X(net20));
 sg13g2_buf_1 fanout22 (.A(net24),
    .X(net21));
 sg13g2_buf_1 fanout23 (.A(net23),
    .X(net22));
 sg13g2_buf_1 fanout24 (.A(net24),
    .X(net23));
 sg13g2_buf_1 fanout25 (.A(reset_sync),
    .X(net24));
 sg13g2_buf_1 fanout26 (.A(\code[2] ),
    .X(net25));
 sg13g2_buf_1 fanout27 (.A(\code[1] ),
    .X(net26));
 sg13g2_buf_1 fanout28 (.A(_025_),
    .X(net27));
 sg13g2_buf_4 fanout29 (.X(net28),
    .A(_083_));
 sg13g2_buf_1 fanout4 (.A(_081_),
    .X(net3));
 sg13g2_buf_1 fanout5 (.A(_024_),
    .X(net4));
 sg13g2_buf_1 fanout6 (.A(_122_),
    .X(net5));
 sg13g2_buf_1 fanout7 (.A(_045_),
    .X(net6));
 sg13g2_buf_1 fanout8 (.A(_039_),
    .X(net7));
 sg13g2_buf_1 fanout9 (.A(_032_),
    .X(net8));
 sg13g2_dfrbpq_1 \fire_d7$_DFF_PN0_  (.RESET_B(net21),
    .D(_000_),
    .Q(fire_d7),
    .CLK(\group_clk[0] ));
 sg13g2_lgcp_1 fire_gate (.GATE(fire_enable),
    .CLK(net30),
    .GCLK(fire_clk));
 sg13g2_lgcp_1 \group_gate[0]  (.GATE(\group_enable[0] ),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(\group_clk[0] ));
 sg13g2_lgcp_1 \group_gate[1]  (.GATE(\group_enable[1] ),
    .CLK(clknet_1_0__leaf_clk),
    .GCLK(\group_clk[1] ));
 sg13g2_lgcp_1 \group_gate[2]  (.GATE(\group_enable[2] ),
    .CLK(clknet_1_0__leaf_clk),
    .GCLK(\group_clk[2] ));
 sg13g2_lgcp_1 \group_gate[3]  (.GATE(\group_enable[3] ),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(\group_clk[3] ));
 sg13g2_buf_1 hold33 (.A(\cycle[1] ),
    .X(net32));
 sg13g2_buf_1 hold34 (.A(_037_),
    .X(net33));
 sg13g2_buf_1 hold35 (.A(\cycle[1] ),
    .X(net34));
 sg13g2_dfrbpq_1 \known[1]$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_006_),
    .Q(\known[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[2]$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_007_),
    .Q(\known[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[3]$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_019_),
    .Q(\known[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[4]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_013_),
    .Q(\known[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[5]$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_018_),
    .Q(\known[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \known[6]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_012_),
    .Q(\known[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_buf_1 rebuffer32 (.A(up_n7),
    .X(net31));
 sg13g2_buf_1 rebuffer36 (.A(net28),
    .X(net35));
 sg13g2_buf_1 rebuffer37 (.A(net28),
    .X(net36));
 sg13g2_dfrbpq_1 \reset_meta$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net2),
    .Q(reset_meta),
    .CLK(\group_clk[0] ));
 sg13g2_tiehi \reset_meta$_DFF_PN0__3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \reset_sync$_DFF_PN0_  (.RESET_B(rst_n),
    .D(reset_meta),
    .Q(reset_sync),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \sample$_DFF_NN0_  (.RESET_B(net21),
    .D(_001_),
    .Q(sample),
    .CLK(net29));
 sg13g2_dfrbpq_1 \scan[0]$_DFF_PN0_  (.RESET_B(net21),
    .D(scan_in),
    .Q(\scan[0] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[1]$_DFF_PN0_  (.RESET_B(net21),
    .D(\scan[0] ),
    .Q(\scan[1] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[2]$_DFF_PN0_  (.RESET_B(net21),
    .D(\scan[1] ),
    .Q(\scan[2] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[3]$_DFF_PN0_  (.RESET_B(net22),
    .D(\scan[2] ),
    .Q(\scan[3] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[4]$_DFF_PN0_  (.RESET_B(net22),
    .D(\scan[3] ),
    .Q(\scan[4] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[5]$_DFF_PN0_  (.RESET_B(net22),
    .D(\scan[4] ),
    .Q(\scan[5] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[6]$_DFF_PN0_  (.RESET_B(net23),
    .D(\scan[5] ),
    .Q(\scan[6] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[7]$_DFF_PN0_  (.RESET_B(net23),
    .D(\scan[6] ),
    .Q(scan_out),
    .CLK(scan_clk));
 sg13g2_lgcp_1 scan_gate (.GATE(scan_en),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(scan_clk));
 sg13g2_dfrbpq_1 \test$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_011_),
    .Q(test),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_2 \up_n7$_DFF_PN0_  (.RESET_B(net20),
    .D(_002_),
    .Q(up_n7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_2 \up_p7$_DFF_PN0_  (.RESET_B(net20),
    .D(_003_),
    .Q(up_p7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \verdict$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_010_),
    .Q(verdict),
    .CLK(\group_clk[2] ));
endmodule
