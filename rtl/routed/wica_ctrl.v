// Written by make routed (flow/flow.py), the routed netlist 6_final.v
module wica_ctrl (clk,
    comp_clk,
    decision,
    dout_valid,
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
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net30;
 wire net31;
 wire net32;
 wire net33;

 sg13g2_inv_1 _182__29 (.Y(net28),
    .A(clknet_1_0__leaf_clk));
 sg13g2_inv_1 _182__30 (.Y(net29),
    .A(clknet_1_0__leaf_clk));
 sg13g2_buf_4 _183_ (.X(_022_),
    .A(_004_));
 sg13g2_buf_1 _184_ (.A(net17),
    .X(_023_));
 sg13g2_buf_4 _185_ (.X(_024_),
    .A(\cycle[2] ));
 sg13g2_inv_1 _186_ (.Y(_025_),
    .A(net16));
 sg13g2_buf_2 _187_ (.A(_025_),
    .X(_026_));
 sg13g2_buf_2 _188_ (.A(\cycle[1] ),
    .X(_027_));
 sg13g2_buf_1 _189_ (.A(net26),
    .X(_028_));
 sg13g2_nor2_1 _190_ (.A(net4),
    .B(net15),
    .Y(_029_));
 sg13g2_inv_1 _191_ (.Y(_030_),
    .A(\cycle[0] ));
 sg13g2_a21oi_1 _192_ (.A1(net7),
    .A2(_029_),
    .Y(\next_cycle[1] ),
    .B1(_030_));
 sg13g2_nand2b_1 _193_ (.Y(_031_),
    .B(net16),
    .A_N(_004_));
 sg13g2_nand2_1 _194_ (.Y(_032_),
    .A(net4),
    .B(net7));
 sg13g2_nor2b_1 _195_ (.A(\cycle[0] ),
    .B_N(\cycle[1] ),
    .Y(_033_));
 sg13g2_a21oi_1 _196_ (.A1(_031_),
    .A2(_032_),
    .Y(\next_cycle[0] ),
    .B1(_033_));
 sg13g2_nand2b_1 _197_ (.Y(_034_),
    .B(net26),
    .A_N(\cycle[0] ));
 sg13g2_nor2_1 _198_ (.A(net7),
    .B(_034_),
    .Y(\in_cycle[10] ));
 sg13g2_buf_1 _199_ (.A(test),
    .X(_035_));
 sg13g2_buf_1 _200_ (.A(net14),
    .X(_036_));
 sg13g2_nor2b_1 _201_ (.A(net6),
    .B_N(\code[6] ),
    .Y(dout[6]));
 sg13g2_nor2b_1 _202_ (.A(net6),
    .B_N(net24),
    .Y(dout[5]));
 sg13g2_buf_1 _203_ (.A(\code[4] ),
    .X(_037_));
 sg13g2_nor2b_1 _204_ (.A(net6),
    .B_N(net13),
    .Y(dout[4]));
 sg13g2_nor2b_1 _205_ (.A(net6),
    .B_N(net25),
    .Y(dout[3]));
 sg13g2_buf_4 _206_ (.X(_038_),
    .A(\code[2] ));
 sg13g2_inv_1 _207_ (.Y(_039_),
    .A(net12));
 sg13g2_nor2_1 _208_ (.A(net6),
    .B(_039_),
    .Y(dout[2]));
 sg13g2_inv_1 _209_ (.Y(_040_),
    .A(\code[1] ));
 sg13g2_nor2_1 _210_ (.A(net6),
    .B(_040_),
    .Y(dout[1]));
 sg13g2_mux2_1 _211_ (.A0(\code[0] ),
    .A1(verdict),
    .S(net6),
    .X(dout[0]));
 sg13g2_buf_2 _212_ (.A(\cycle[0] ),
    .X(_041_));
 sg13g2_buf_1 _213_ (.A(_041_),
    .X(_042_));
 sg13g2_nor2_1 _214_ (.A(\cycle[0] ),
    .B(_004_),
    .Y(_043_));
 sg13g2_inv_1 _215_ (.Y(_044_),
    .A(\cycle[1] ));
 sg13g2_a21oi_1 _216_ (.A1(_041_),
    .A2(_031_),
    .Y(_045_),
    .B1(_044_));
 sg13g2_o21ai_1 _217_ (.B1(net12),
    .Y(_046_),
    .A1(_043_),
    .A2(_045_));
 sg13g2_nor2b_1 _218_ (.A(net12),
    .B_N(net25),
    .Y(_047_));
 sg13g2_nand2b_1 _219_ (.Y(_048_),
    .B(net16),
    .A_N(net30));
 sg13g2_nand3_1 _220_ (.B(\cycle[0] ),
    .C(net17),
    .A(net16),
    .Y(_049_));
 sg13g2_o21ai_1 _221_ (.B1(_049_),
    .Y(_050_),
    .A1(_048_),
    .A2(_043_));
 sg13g2_nand2_1 _222_ (.Y(_051_),
    .A(_047_),
    .B(_050_));
 sg13g2_buf_1 _223_ (.A(net16),
    .X(_052_));
 sg13g2_nor2b_2 _224_ (.A(_004_),
    .B_N(\cycle[0] ),
    .Y(_053_));
 sg13g2_a22oi_1 _225_ (.Y(_054_),
    .B1(_047_),
    .B2(_053_),
    .A2(net17),
    .A1(net12));
 sg13g2_or2_1 _226_ (.X(_055_),
    .B(_054_),
    .A(net5));
 sg13g2_nand3_1 _227_ (.B(_051_),
    .C(_055_),
    .A(_046_),
    .Y(_056_));
 sg13g2_inv_2 _228_ (.Y(_057_),
    .A(_004_));
 sg13g2_a21oi_1 _229_ (.A1(_044_),
    .A2(net10),
    .Y(_058_),
    .B1(net16));
 sg13g2_nand2_1 _230_ (.Y(_059_),
    .A(net17),
    .B(_033_));
 sg13g2_o21ai_1 _231_ (.B1(_059_),
    .Y(_060_),
    .A1(_030_),
    .A2(_058_));
 sg13g2_nor2_1 _232_ (.A(\code[1] ),
    .B(\code[0] ),
    .Y(_061_));
 sg13g2_and2_1 _233_ (.A(_060_),
    .B(_061_),
    .X(_062_));
 sg13g2_buf_1 _234_ (.A(_044_),
    .X(_063_));
 sg13g2_nand2b_2 _235_ (.Y(_064_),
    .B(_041_),
    .A_N(_004_));
 sg13g2_nor3_1 _236_ (.A(net16),
    .B(\code[0] ),
    .C(_064_),
    .Y(_065_));
 sg13g2_nor2b_1 _237_ (.A(_041_),
    .B_N(net17),
    .Y(_066_));
 sg13g2_a21oi_1 _238_ (.A1(\code[1] ),
    .A2(_065_),
    .Y(_067_),
    .B1(_066_));
 sg13g2_o21ai_1 _239_ (.B1(_064_),
    .Y(_068_),
    .A1(net5),
    .A2(\code[0] ));
 sg13g2_o21ai_1 _240_ (.B1(_068_),
    .Y(_069_),
    .A1(net9),
    .A2(_067_));
 sg13g2_a21oi_1 _241_ (.A1(_056_),
    .A2(_062_),
    .Y(_070_),
    .B1(_069_));
 sg13g2_nor2b_1 _242_ (.A(\code[6] ),
    .B_N(\code[7] ),
    .Y(_071_));
 sg13g2_nand2_1 _243_ (.Y(_072_),
    .A(_050_),
    .B(_071_));
 sg13g2_a22oi_1 _244_ (.Y(_073_),
    .B1(_053_),
    .B2(_071_),
    .A2(net17),
    .A1(\code[6] ));
 sg13g2_or2_1 _245_ (.X(_074_),
    .B(_073_),
    .A(net16));
 sg13g2_o21ai_1 _246_ (.B1(\code[6] ),
    .Y(_075_),
    .A1(_043_),
    .A2(_045_));
 sg13g2_nand3_1 _247_ (.B(_074_),
    .C(_075_),
    .A(_072_),
    .Y(_076_));
 sg13g2_nand3b_1 _248_ (.B(_039_),
    .C(_061_),
    .Y(_077_),
    .A_N(net25));
 sg13g2_nor3_1 _249_ (.A(net24),
    .B(net13),
    .C(_077_),
    .Y(_078_));
 sg13g2_and2_1 _250_ (.A(_060_),
    .B(_078_),
    .X(_079_));
 sg13g2_nor2b_1 _251_ (.A(\code[4] ),
    .B_N(net24),
    .Y(_080_));
 sg13g2_nand2_1 _252_ (.Y(_081_),
    .A(_050_),
    .B(_080_));
 sg13g2_a22oi_1 _253_ (.Y(_082_),
    .B1(_053_),
    .B2(_080_),
    .A2(_022_),
    .A1(net13));
 sg13g2_or2_1 _254_ (.X(_083_),
    .B(_082_),
    .A(_024_));
 sg13g2_o21ai_1 _255_ (.B1(net13),
    .Y(_084_),
    .A1(_043_),
    .A2(_045_));
 sg13g2_nand3_1 _256_ (.B(_083_),
    .C(_084_),
    .A(_081_),
    .Y(_085_));
 sg13g2_nor2_1 _257_ (.A(_060_),
    .B(_077_),
    .Y(_086_));
 sg13g2_inv_1 _258_ (.Y(_087_),
    .A(_059_));
 sg13g2_a21oi_1 _259_ (.A1(net5),
    .A2(_064_),
    .Y(_088_),
    .B1(_087_));
 sg13g2_a221oi_1 _260_ (.B2(_086_),
    .C1(_088_),
    .B1(_085_),
    .A1(_076_),
    .Y(_089_),
    .A2(_079_));
 sg13g2_or2_1 _261_ (.X(_090_),
    .B(_089_),
    .A(_070_));
 sg13g2_buf_1 _262_ (.A(net5),
    .X(_091_));
 sg13g2_nor3_1 _263_ (.A(net3),
    .B(net26),
    .C(net11),
    .Y(_092_));
 sg13g2_a221oi_1 _264_ (.B2(net6),
    .C1(_092_),
    .B1(_090_),
    .A1(net11),
    .Y(fire_enable),
    .A2(net7));
 sg13g2_buf_1 _265_ (.A(decision),
    .X(_093_));
 sg13g2_nor2_1 _266_ (.A(net14),
    .B(_049_),
    .Y(_094_));
 sg13g2_mux2_1 _267_ (.A0(\code[7] ),
    .A1(net27),
    .S(_094_),
    .X(_095_));
 sg13g2_and4_1 _268_ (.A(net4),
    .B(net9),
    .C(sample),
    .D(net10),
    .X(_096_));
 sg13g2_nand2_1 _269_ (.Y(_097_),
    .A(test_mode),
    .B(_096_));
 sg13g2_mux2_1 _270_ (.A0(scan_out),
    .A1(_095_),
    .S(_097_),
    .X(\next_code[7] ));
 sg13g2_nor2_1 _271_ (.A(net9),
    .B(_066_),
    .Y(_098_));
 sg13g2_a21oi_1 _272_ (.A1(net9),
    .A2(_064_),
    .Y(_099_),
    .B1(_098_));
 sg13g2_o21ai_1 _273_ (.B1(net12),
    .Y(_100_),
    .A1(net9),
    .A2(_064_));
 sg13g2_nand2_1 _274_ (.Y(_101_),
    .A(_040_),
    .B(_100_));
 sg13g2_o21ai_1 _275_ (.B1(_101_),
    .Y(_102_),
    .A1(net5),
    .A2(_099_));
 sg13g2_nor2b_1 _276_ (.A(_041_),
    .B_N(net25),
    .Y(_103_));
 sg13g2_nand3_1 _277_ (.B(_064_),
    .C(_059_),
    .A(_025_),
    .Y(_104_));
 sg13g2_inv_1 _278_ (.Y(_105_),
    .A(test));
 sg13g2_a221oi_1 _279_ (.B2(\code[0] ),
    .C1(_105_),
    .B1(_104_),
    .A1(net5),
    .Y(_106_),
    .A2(_103_));
 sg13g2_nand2_1 _280_ (.Y(_107_),
    .A(_025_),
    .B(_034_));
 sg13g2_o21ai_1 _281_ (.B1(_107_),
    .Y(_108_),
    .A1(net13),
    .A2(net25));
 sg13g2_nor2_1 _282_ (.A(_025_),
    .B(_030_),
    .Y(_109_));
 sg13g2_or2_1 _283_ (.X(_110_),
    .B(net24),
    .A(\code[6] ));
 sg13g2_a22oi_1 _284_ (.Y(_111_),
    .B1(_109_),
    .B2(_110_),
    .A2(_033_),
    .A1(net24));
 sg13g2_a21o_1 _285_ (.A2(_111_),
    .A1(_108_),
    .B1(net10),
    .X(_112_));
 sg13g2_nand3_1 _286_ (.B(_106_),
    .C(_112_),
    .A(_102_),
    .Y(_113_));
 sg13g2_buf_2 _287_ (.A(_113_),
    .X(_114_));
 sg13g2_inv_1 _288_ (.Y(ctl_p[1]),
    .A(up_p7));
 sg13g2_inv_1 _289_ (.Y(ctl_n[1]),
    .A(up_n7));
 sg13g2_a21oi_1 _290_ (.A1(ctl_p[1]),
    .A2(ctl_n[1]),
    .Y(_115_),
    .B1(\in_cycle[10] ));
 sg13g2_mux2_1 _291_ (.A0(_114_),
    .A1(_115_),
    .S(_049_),
    .X(_116_));
 sg13g2_and2_1 _292_ (.A(\next_code[7] ),
    .B(_116_),
    .X(_002_));
 sg13g2_nor2b_1 _293_ (.A(\next_code[7] ),
    .B_N(_116_),
    .Y(_003_));
 sg13g2_a21oi_1 _294_ (.A1(_071_),
    .A2(_078_),
    .Y(_117_),
    .B1(_105_));
 sg13g2_nor4_1 _295_ (.A(net3),
    .B(net9),
    .C(net10),
    .D(_117_),
    .Y(_000_));
 sg13g2_buf_1 _296_ (.A(up_p7),
    .X(_118_));
 sg13g2_nand2_1 _297_ (.Y(_119_),
    .A(\code[6] ),
    .B(\known[6] ));
 sg13g2_nor2_1 _298_ (.A(net31),
    .B(_119_),
    .Y(ctl_p[13]));
 sg13g2_buf_1 _299_ (.A(up_n7),
    .X(_120_));
 sg13g2_nand2b_1 _300_ (.Y(_121_),
    .B(\known[6] ),
    .A_N(\code[6] ));
 sg13g2_nor2_1 _301_ (.A(net8),
    .B(_121_),
    .Y(ctl_n[13]));
 sg13g2_nor2b_1 _302_ (.A(\code[1] ),
    .B_N(\known[1] ),
    .Y(_122_));
 sg13g2_nand2_1 _303_ (.Y(ctl_p[2]),
    .A(net31),
    .B(_122_));
 sg13g2_nor2_1 _304_ (.A(net31),
    .B(_122_),
    .Y(ctl_p[3]));
 sg13g2_nor2b_1 _305_ (.A(net12),
    .B_N(\known[2] ),
    .Y(_123_));
 sg13g2_nand2_1 _306_ (.Y(ctl_p[4]),
    .A(net31),
    .B(_123_));
 sg13g2_nor2_1 _307_ (.A(net31),
    .B(_123_),
    .Y(ctl_p[5]));
 sg13g2_nor2b_1 _308_ (.A(net25),
    .B_N(\known[3] ),
    .Y(_124_));
 sg13g2_nand2_1 _309_ (.Y(ctl_p[6]),
    .A(net31),
    .B(_124_));
 sg13g2_nor2_1 _310_ (.A(up_p7),
    .B(_124_),
    .Y(ctl_p[7]));
 sg13g2_nor2b_1 _311_ (.A(net13),
    .B_N(\known[4] ),
    .Y(_125_));
 sg13g2_nand2_1 _312_ (.Y(ctl_p[8]),
    .A(net31),
    .B(_125_));
 sg13g2_nor2_1 _313_ (.A(up_p7),
    .B(_125_),
    .Y(ctl_p[9]));
 sg13g2_nor2b_1 _314_ (.A(net24),
    .B_N(\known[5] ),
    .Y(_126_));
 sg13g2_nand2_1 _315_ (.Y(ctl_p[10]),
    .A(_118_),
    .B(_126_));
 sg13g2_nor2_1 _316_ (.A(up_p7),
    .B(_126_),
    .Y(ctl_p[11]));
 sg13g2_nand3_1 _317_ (.B(net8),
    .C(\known[1] ),
    .A(\code[1] ),
    .Y(ctl_n[2]));
 sg13g2_a21oi_1 _318_ (.A1(\code[1] ),
    .A2(\known[1] ),
    .Y(ctl_n[3]),
    .B1(net8));
 sg13g2_nand3_1 _319_ (.B(net8),
    .C(\known[2] ),
    .A(net12),
    .Y(ctl_n[4]));
 sg13g2_a21oi_1 _320_ (.A1(net12),
    .A2(\known[2] ),
    .Y(ctl_n[5]),
    .B1(net8));
 sg13g2_nand3_1 _321_ (.B(\known[3] ),
    .C(net32),
    .A(net25),
    .Y(ctl_n[6]));
 sg13g2_a21oi_1 _322_ (.A1(\code[3] ),
    .A2(\known[3] ),
    .Y(ctl_n[7]),
    .B1(net8));
 sg13g2_nand3_1 _323_ (.B(\known[4] ),
    .C(net32),
    .A(net13),
    .Y(ctl_n[8]));
 sg13g2_a21oi_1 _324_ (.A1(_037_),
    .A2(\known[4] ),
    .Y(ctl_n[9]),
    .B1(net8));
 sg13g2_nand3_1 _325_ (.B(\known[5] ),
    .C(net32),
    .A(net24),
    .Y(ctl_n[10]));
 sg13g2_a21oi_1 _326_ (.A1(\code[5] ),
    .A2(\known[5] ),
    .Y(ctl_n[11]),
    .B1(_120_));
 sg13g2_buf_4 _327_ (.X(_127_),
    .A(_097_));
 sg13g2_nor2b_1 _328_ (.A(dout_valid),
    .B_N(net22),
    .Y(_128_));
 sg13g2_nor2_1 _329_ (.A(net3),
    .B(net10),
    .Y(_129_));
 sg13g2_o21ai_1 _330_ (.B1(net15),
    .Y(_130_),
    .A1(_129_),
    .A2(_043_));
 sg13g2_nand4_1 _331_ (.B(_127_),
    .C(_128_),
    .A(_049_),
    .Y(\group_enable[0] ),
    .D(_130_));
 sg13g2_a21oi_1 _332_ (.A1(net3),
    .A2(net7),
    .Y(_131_),
    .B1(net26));
 sg13g2_nand3_1 _333_ (.B(sample),
    .C(net10),
    .A(net4),
    .Y(_132_));
 sg13g2_a22oi_1 _334_ (.Y(\group_enable[1] ),
    .B1(_131_),
    .B2(_132_),
    .A2(net11),
    .A1(net15));
 sg13g2_a21oi_1 _335_ (.A1(net26),
    .A2(net11),
    .Y(_133_),
    .B1(net7));
 sg13g2_o21ai_1 _336_ (.B1(sample),
    .Y(_134_),
    .A1(test_mode),
    .A2(net14));
 sg13g2_nand2_1 _337_ (.Y(_135_),
    .A(_092_),
    .B(_134_));
 sg13g2_nor2_1 _338_ (.A(net26),
    .B(_041_),
    .Y(_136_));
 sg13g2_a21oi_1 _339_ (.A1(_041_),
    .A2(net17),
    .Y(_137_),
    .B1(_136_));
 sg13g2_o21ai_1 _340_ (.B1(net14),
    .Y(_138_),
    .A1(net3),
    .A2(_137_));
 sg13g2_nor3_2 _341_ (.A(_070_),
    .B(_089_),
    .C(_138_),
    .Y(_139_));
 sg13g2_a21o_1 _342_ (.A2(_135_),
    .A1(_133_),
    .B1(_139_),
    .X(\group_enable[2] ));
 sg13g2_nand2_1 _343_ (.Y(_140_),
    .A(net26),
    .B(net10));
 sg13g2_o21ai_1 _344_ (.B1(net4),
    .Y(_141_),
    .A1(net15),
    .A2(_053_));
 sg13g2_nand3_1 _345_ (.B(_140_),
    .C(_141_),
    .A(_127_),
    .Y(\group_enable[3] ));
 sg13g2_nand2_1 _346_ (.Y(ctl_p[12]),
    .A(net31),
    .B(_119_));
 sg13g2_nand2_1 _347_ (.Y(ctl_n[12]),
    .A(net8),
    .B(_121_));
 sg13g2_or2_1 _348_ (.X(comp_clk),
    .B(fire_clk),
    .A(fire_d7));
 sg13g2_nand2_1 _349_ (.Y(_142_),
    .A(net11),
    .B(net7));
 sg13g2_nor2_1 _350_ (.A(net15),
    .B(scan_en),
    .Y(_143_));
 sg13g2_o21ai_1 _351_ (.B1(net4),
    .Y(_144_),
    .A1(_066_),
    .A2(_143_));
 sg13g2_o21ai_1 _352_ (.B1(_144_),
    .Y(_001_),
    .A1(net15),
    .A2(_142_));
 sg13g2_nor2b_1 _353_ (.A(_036_),
    .B_N(\code[7] ),
    .Y(dout[7]));
 sg13g2_nor2_1 _354_ (.A(net3),
    .B(_140_),
    .Y(_145_));
 sg13g2_a22oi_1 _355_ (.Y(_146_),
    .B1(_114_),
    .B2(_145_),
    .A2(\known[1] ),
    .A1(net3));
 sg13g2_nand2_1 _356_ (.Y(_147_),
    .A(\known[1] ),
    .B(_140_));
 sg13g2_o21ai_1 _357_ (.B1(_147_),
    .Y(_006_),
    .A1(_030_),
    .A2(_146_));
 sg13g2_nor2_1 _358_ (.A(net4),
    .B(_140_),
    .Y(_148_));
 sg13g2_a22oi_1 _359_ (.Y(_149_),
    .B1(_114_),
    .B2(_148_),
    .A2(\known[2] ),
    .A1(net4));
 sg13g2_nand2_1 _360_ (.Y(_150_),
    .A(\known[2] ),
    .B(_140_));
 sg13g2_o21ai_1 _361_ (.B1(_150_),
    .Y(_007_),
    .A1(_030_),
    .A2(_149_));
 sg13g2_nand4_1 _362_ (.B(net26),
    .C(_105_),
    .A(net5),
    .Y(_151_),
    .D(_053_));
 sg13g2_mux2_1 _363_ (.A0(net27),
    .A1(_038_),
    .S(_151_),
    .X(_152_));
 sg13g2_mux2_1 _364_ (.A0(\scan[2] ),
    .A1(_152_),
    .S(_127_),
    .X(_008_));
 sg13g2_nor3_1 _365_ (.A(_041_),
    .B(net14),
    .C(net17),
    .Y(_153_));
 sg13g2_nand2_1 _366_ (.Y(_154_),
    .A(_091_),
    .B(_153_));
 sg13g2_mux2_1 _367_ (.A0(net27),
    .A1(net13),
    .S(_154_),
    .X(_155_));
 sg13g2_mux2_1 _368_ (.A0(\scan[4] ),
    .A1(_155_),
    .S(_127_),
    .X(_009_));
 sg13g2_mux2_1 _369_ (.A0(verdict),
    .A1(net33),
    .S(_139_),
    .X(_010_));
 sg13g2_nor4_1 _370_ (.A(\scan[2] ),
    .B(\scan[1] ),
    .C(\scan[0] ),
    .D(scan_out),
    .Y(_156_));
 sg13g2_nor4_1 _371_ (.A(\scan[6] ),
    .B(\scan[5] ),
    .C(\scan[4] ),
    .D(\scan[3] ),
    .Y(_157_));
 sg13g2_nand2_1 _372_ (.Y(_158_),
    .A(_156_),
    .B(_157_));
 sg13g2_nand3_1 _373_ (.B(_096_),
    .C(_158_),
    .A(test_mode),
    .Y(_159_));
 sg13g2_o21ai_1 _374_ (.B1(_159_),
    .Y(_011_),
    .A1(_105_),
    .A2(_096_));
 sg13g2_a22oi_1 _375_ (.Y(_160_),
    .B1(_087_),
    .B2(_114_),
    .A2(_034_),
    .A1(\known[6] ));
 sg13g2_inv_1 _376_ (.Y(_012_),
    .A(_160_));
 sg13g2_and2_1 _377_ (.A(net3),
    .B(_043_),
    .X(_161_));
 sg13g2_a22oi_1 _378_ (.Y(_162_),
    .B1(_114_),
    .B2(_161_),
    .A2(\known[4] ),
    .A1(_026_));
 sg13g2_o21ai_1 _379_ (.B1(\known[4] ),
    .Y(_163_),
    .A1(net11),
    .A2(_023_));
 sg13g2_o21ai_1 _380_ (.B1(_163_),
    .Y(_013_),
    .A1(net15),
    .A2(_162_));
 sg13g2_nor2_1 _381_ (.A(net5),
    .B(net9),
    .Y(_164_));
 sg13g2_nand2_1 _382_ (.Y(_165_),
    .A(_164_),
    .B(_153_));
 sg13g2_mux2_1 _383_ (.A0(net33),
    .A1(\code[0] ),
    .S(_165_),
    .X(_166_));
 sg13g2_mux2_1 _384_ (.A0(\scan[0] ),
    .A1(_166_),
    .S(_127_),
    .X(_014_));
 sg13g2_nor2_1 _385_ (.A(net14),
    .B(_059_),
    .Y(_167_));
 sg13g2_mux2_1 _386_ (.A0(\code[6] ),
    .A1(net27),
    .S(_167_),
    .X(_168_));
 sg13g2_mux2_1 _387_ (.A0(\scan[6] ),
    .A1(_168_),
    .S(_127_),
    .X(_015_));
 sg13g2_nor4_1 _388_ (.A(_052_),
    .B(_063_),
    .C(net14),
    .D(_064_),
    .Y(_169_));
 sg13g2_mux2_1 _389_ (.A0(\code[1] ),
    .A1(net27),
    .S(_169_),
    .X(_170_));
 sg13g2_mux2_1 _390_ (.A0(\scan[1] ),
    .A1(_170_),
    .S(_127_),
    .X(_016_));
 sg13g2_nor3_1 _391_ (.A(_027_),
    .B(net14),
    .C(_064_),
    .Y(_171_));
 sg13g2_mux2_1 _392_ (.A0(net25),
    .A1(net27),
    .S(_171_),
    .X(_172_));
 sg13g2_mux2_1 _393_ (.A0(\scan[3] ),
    .A1(_172_),
    .S(_097_),
    .X(_017_));
 sg13g2_nor2_1 _394_ (.A(net11),
    .B(_048_),
    .Y(_173_));
 sg13g2_a22oi_1 _395_ (.Y(_174_),
    .B1(_114_),
    .B2(_173_),
    .A2(\known[5] ),
    .A1(net15));
 sg13g2_o21ai_1 _396_ (.B1(\known[5] ),
    .Y(_175_),
    .A1(net11),
    .A2(_131_));
 sg13g2_o21ai_1 _397_ (.B1(_175_),
    .Y(_018_),
    .A1(net10),
    .A2(_174_));
 sg13g2_a22oi_1 _398_ (.Y(_176_),
    .B1(_053_),
    .B2(_114_),
    .A2(\known[3] ),
    .A1(_030_));
 sg13g2_nand2b_1 _399_ (.Y(_177_),
    .B(\known[3] ),
    .A_N(_133_));
 sg13g2_o21ai_1 _400_ (.B1(_177_),
    .Y(_019_),
    .A1(_028_),
    .A2(_176_));
 sg13g2_nor4_1 _401_ (.A(_042_),
    .B(_035_),
    .C(_057_),
    .D(_048_),
    .Y(_178_));
 sg13g2_mux2_1 _402_ (.A0(net24),
    .A1(_093_),
    .S(_178_),
    .X(_179_));
 sg13g2_mux2_1 _403_ (.A0(\scan[5] ),
    .A1(_179_),
    .S(_097_),
    .X(_020_));
 sg13g2_a21oi_1 _404_ (.A1(sample),
    .A2(_136_),
    .Y(_180_),
    .B1(net7));
 sg13g2_nor2_1 _405_ (.A(_029_),
    .B(_180_),
    .Y(_005_));
 sg13g2_o21ai_1 _406_ (.B1(_048_),
    .Y(_021_),
    .A1(net9),
    .A2(_057_));
 sg13g2_dfrbpq_1 _407_ (.RESET_B(net22),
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
 sg13g2_dfrbpq_1 \code[0]$_DFFE_PN0P_  (.RESET_B(net18),
    .D(_014_),
    .Q(\code[0] ),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \code[1]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_016_),
    .Q(\code[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[2]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_008_),
    .Q(\code[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \code[3]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_017_),
    .Q(\code[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \code[4]$_DFFE_PN0P_  (.RESET_B(net20),
    .D(_009_),
    .Q(\code[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \code[5]$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_020_),
    .Q(\code[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[6]$_DFFE_PN0P_  (.RESET_B(net21),
    .D(_015_),
    .Q(\code[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \code[7]$_DFF_PN0_  (.RESET_B(net21),
    .D(\next_code[7] ),
    .Q(\code[7] ),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.RESET_B(net18),
    .D(\next_cycle[0] ),
    .Q(\cycle[0] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.RESET_B(net18),
    .D(\next_cycle[1] ),
    .Q(\cycle[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[3]$_DFF_PN1_  (.RESET_B(net18),
    .D(_005_),
    .Q(_004_),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \dout_valid$_DFF_PN0_  (.RESET_B(net21),
    .D(\in_cycle[10] ),
    .Q(dout_valid),
    .CLK(\group_clk[0] ));
 sg13g2_buf_1 fanout10 (.A(_063_),
    .X(net9));
 sg13g2_buf_1 fanout11 (.A(_057_),
    .X(net10));
 sg13g2_buf_1 fanout12 (.A(_042_),
    .X(net11));
 sg13g2_buf_2 fanout13 (.A(_038_),
    .X(net12));
 sg13g2_buf_2 fanout14 (.A(_037_),
    .X(net13));
 sg13g2_buf_1 fanout15 (.A(_035_),
    .X(net14));
 sg13g2_buf_1 fanout16 (.A(_028_),
    .X(net15));
 sg13g2_buf_1 fanout17 (.A(_024_),
    .X(net16));
 sg13g2_buf_1 fanout18 (.A(_022_),
    .X(net17));
 sg13g2_buf_1 fanout19 (.A(net23),
    .X(net18));
 sg13g2_buf_1 fanout20 (.A(net23),
    .X(net19));
 sg13g2_buf_1 fanout21 (.A(net23),
    .X(net20));
 sg13g2_buf_1 fanout22 (.A(net23),
    .X(net21));
 sg13g2_buf_1 fanout23 (.A(net23),
    .X(net22));
 sg13g2_buf_1 fanout24 (.A(reset_sync),
    .X(net23));
 sg13g2_buf_1 fanout25 (.A(\code[5] ),
    .X(net24));
 sg13g2_buf_1 fanout26 (.A(\code[3] ),
    .X(net25));
 sg13g2_buf_1 fanout27 (.A(_027_),
    .X(net26));
 sg13g2_buf_4 fanout28 (.X(net27),
    .A(_093_));
 sg13g2_buf_1 fanout32 (.A(_118_),
    .X(net31));
 sg13g2_buf_1 fanout4 (.A(_091_),
    .X(net3));
 sg13g2_buf_1 fanout5 (.A(_026_),
    .X(net4));
 sg13g2_buf_1 fanout6 (.A(_052_),
    .X(net5));
 sg13g2_buf_1 fanout7 (.A(_036_),
    .X(net6));
 sg13g2_buf_1 fanout8 (.A(_023_),
    .X(net7));
 sg13g2_buf_2 fanout9 (.A(_120_),
    .X(net8));
 sg13g2_dfrbpq_1 \fire_d7$_DFF_PN0_  (.RESET_B(net18),
    .D(_000_),
    .Q(fire_d7),
    .CLK(\group_clk[0] ));
 sg13g2_lgcp_1 fire_gate (.GATE(fire_enable),
    .CLK(net29),
    .GCLK(fire_clk));
 sg13g2_lgcp_1 \group_gate[0]  (.GATE(\group_enable[0] ),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(\group_clk[0] ));
 sg13g2_lgcp_1 \group_gate[1]  (.GATE(\group_enable[1] ),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(\group_clk[1] ));
 sg13g2_lgcp_1 \group_gate[2]  (.GATE(\group_enable[2] ),
    .CLK(clknet_1_0__leaf_clk),
    .GCLK(\group_clk[2] ));
 sg13g2_lgcp_1 \group_gate[3]  (.GATE(\group_enable[3] ),
    .CLK(clknet_1_1__leaf_clk),
    .GCLK(\group_clk[3] ));
 sg13g2_buf_1 hold31 (.A(\cycle[1] ),
    .X(net30));
 sg13g2_dfrbpq_1 \known[1]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_006_),
    .Q(\known[1] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[2]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_007_),
    .Q(\known[2] ),
    .CLK(\group_clk[3] ));
 sg13g2_dfrbpq_1 \known[3]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_019_),
    .Q(\known[3] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[4]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_013_),
    .Q(\known[4] ),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_1 \known[5]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_018_),
    .Q(\known[5] ),
    .CLK(\group_clk[1] ));
 sg13g2_dfrbpq_1 \known[6]$_DFFE_PN0P_  (.RESET_B(net22),
    .D(_012_),
    .Q(\known[6] ),
    .CLK(\group_clk[1] ));
 sg13g2_buf_1 rebuffer33 (.A(up_n7),
    .X(net32));
 sg13g2_buf_1 rebuffer34 (.A(net27),
    .X(net33));
 sg13g2_dfrbpq_1 \reset_meta$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net2),
    .Q(reset_meta),
    .CLK(\group_clk[0] ));
 sg13g2_tiehi \reset_meta$_DFF_PN0__3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \reset_sync$_DFF_PN0_  (.RESET_B(rst_n),
    .D(reset_meta),
    .Q(reset_sync),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \sample$_DFF_NN0_  (.RESET_B(net18),
    .D(_001_),
    .Q(sample),
    .CLK(net28));
 sg13g2_dfrbpq_1 \scan[0]$_DFF_PN0_  (.RESET_B(net18),
    .D(scan_in),
    .Q(\scan[0] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[1]$_DFF_PN0_  (.RESET_B(net18),
    .D(\scan[0] ),
    .Q(\scan[1] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[2]$_DFF_PN0_  (.RESET_B(net19),
    .D(\scan[1] ),
    .Q(\scan[2] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[3]$_DFF_PN0_  (.RESET_B(net19),
    .D(\scan[2] ),
    .Q(\scan[3] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[4]$_DFF_PN0_  (.RESET_B(net20),
    .D(\scan[3] ),
    .Q(\scan[4] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[5]$_DFF_PN0_  (.RESET_B(net20),
    .D(\scan[4] ),
    .Q(\scan[5] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[6]$_DFF_PN0_  (.RESET_B(net20),
    .D(\scan[5] ),
    .Q(\scan[6] ),
    .CLK(scan_clk));
 sg13g2_dfrbpq_1 \scan[7]$_DFF_PN0_  (.RESET_B(net20),
    .D(\scan[6] ),
    .Q(scan_out),
    .CLK(scan_clk));
 sg13g2_lgcp_1 scan_gate (.GATE(scan_en),
    .CLK(clknet_1_0__leaf_clk),
    .GCLK(scan_clk));
 sg13g2_dfrbpq_1 \test$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_011_),
    .Q(test),
    .CLK(\group_clk[2] ));
 sg13g2_dfrbpq_2 \up_n7$_DFF_PN0_  (.RESET_B(net21),
    .D(_002_),
    .Q(up_n7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_2 \up_p7$_DFF_PN0_  (.RESET_B(net21),
    .D(_003_),
    .Q(up_p7),
    .CLK(\group_clk[0] ));
 sg13g2_dfrbpq_1 \verdict$_DFFE_PN0P_  (.RESET_B(net19),
    .D(_010_),
    .Q(verdict),
    .CLK(\group_clk[2] ));
endmodule
