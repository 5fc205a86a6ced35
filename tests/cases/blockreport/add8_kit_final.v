// Captured from 6_final.v of `python -m oscvsl.blockreport kit` (OpenROAD-flow-scripts, stock ihp-sg13g2 platform).
module add8_kit (CI,
    CO,
    A,
    B,
    S);
 input CI;
 output CO;
 input [7:0] A;
 input [7:0] B;
 output [7:0] S;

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
 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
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

 sg13g2_and2_1 _072_ (.A(net6),
    .B(net14),
    .X(_005_));
 sg13g2_inv_1 _074_ (.Y(_007_),
    .A(net5));
 sg13g2_nor2_1 _075_ (.A(net4),
    .B(net12),
    .Y(_008_));
 sg13g2_or2_1 _076_ (.X(_009_),
    .B(net12),
    .A(net4));
 sg13g2_a21oi_1 _077_ (.A1(net5),
    .A2(_009_),
    .Y(_010_),
    .B1(net13));
 sg13g2_a21oi_1 _078_ (.A1(_007_),
    .A2(_008_),
    .Y(_011_),
    .B1(_010_));
 sg13g2_xnor2_1 _079_ (.Y(_012_),
    .A(net7),
    .B(net15));
 sg13g2_or2_1 _080_ (.X(_013_),
    .B(net14),
    .A(net6));
 sg13g2_o21ai_1 _081_ (.B1(_013_),
    .Y(_014_),
    .A1(net8),
    .A2(net16));
 sg13g2_nor2_1 _082_ (.A(_012_),
    .B(_014_),
    .Y(_015_));
 sg13g2_o21ai_1 _083_ (.B1(_015_),
    .Y(_016_),
    .A1(_005_),
    .A2(_011_));
 sg13g2_inv_1 _084_ (.Y(_017_),
    .A(net4));
 sg13g2_inv_1 _085_ (.Y(_018_),
    .A(net12));
 sg13g2_nor2_1 _086_ (.A(_017_),
    .B(_018_),
    .Y(_019_));
 sg13g2_and2_1 _087_ (.A(net5),
    .B(net13),
    .X(_020_));
 sg13g2_o21ai_1 _088_ (.B1(net17),
    .Y(_021_),
    .A1(net1),
    .A2(net9));
 sg13g2_a22oi_1 _089_ (.Y(_022_),
    .B1(net1),
    .B2(net9),
    .A2(net10),
    .A1(net2));
 sg13g2_o21ai_1 _090_ (.B1(net11),
    .Y(_023_),
    .A1(net2),
    .A2(net10));
 sg13g2_a21o_1 _091_ (.A2(_022_),
    .A1(_021_),
    .B1(_023_),
    .X(_024_));
 sg13g2_inv_1 _092_ (.Y(_025_),
    .A(net11));
 sg13g2_nor2_1 _093_ (.A(net2),
    .B(net10),
    .Y(_026_));
 sg13g2_inv_1 _094_ (.Y(_027_),
    .A(net3));
 sg13g2_a21o_1 _095_ (.A2(_026_),
    .A1(_025_),
    .B1(_027_),
    .X(_028_));
 sg13g2_and3_1 _096_ (.X(_029_),
    .A(_025_),
    .B(_021_),
    .C(_022_));
 sg13g2_a21oi_1 _097_ (.A1(_024_),
    .A2(_028_),
    .Y(_030_),
    .B1(_029_));
 sg13g2_nor4_1 _098_ (.A(_005_),
    .B(_019_),
    .C(_020_),
    .D(_030_),
    .Y(_031_));
 sg13g2_and2_1 _099_ (.A(net7),
    .B(net15),
    .X(_032_));
 sg13g2_a21o_1 _100_ (.A2(_032_),
    .A1(net16),
    .B1(net8),
    .X(_033_));
 sg13g2_o21ai_1 _101_ (.B1(_033_),
    .Y(_034_),
    .A1(net16),
    .A2(_032_));
 sg13g2_o21ai_1 _102_ (.B1(_034_),
    .Y(net18),
    .A1(_016_),
    .A2(_031_));
 sg13g2_a21o_1 _103_ (.A2(_022_),
    .A1(_021_),
    .B1(_026_),
    .X(_035_));
 sg13g2_a221oi_1 _104_ (.B2(_025_),
    .C1(_035_),
    .B1(_027_),
    .A1(_017_),
    .Y(_036_),
    .A2(_018_));
 sg13g2_nand2_1 _105_ (.Y(_037_),
    .A(net4),
    .B(net12));
 sg13g2_and2_1 _106_ (.A(net3),
    .B(net11),
    .X(_038_));
 sg13g2_o21ai_1 _107_ (.B1(_038_),
    .Y(_039_),
    .A1(net4),
    .A2(net12));
 sg13g2_nand2_1 _108_ (.Y(_040_),
    .A(_037_),
    .B(_039_));
 sg13g2_nor2_1 _109_ (.A(net7),
    .B(net15),
    .Y(_041_));
 sg13g2_a221oi_1 _110_ (.B2(_020_),
    .C1(_005_),
    .B1(_013_),
    .A1(net7),
    .Y(_042_),
    .A2(net15));
 sg13g2_xor2_1 _111_ (.B(net16),
    .A(net8),
    .X(_043_));
 sg13g2_o21ai_1 _112_ (.B1(_043_),
    .Y(_044_),
    .A1(_041_),
    .A2(_042_));
 sg13g2_or3_1 _113_ (.A(_036_),
    .B(_040_),
    .C(_044_),
    .X(_045_));
 sg13g2_xor2_1 _114_ (.B(net14),
    .A(net6),
    .X(_046_));
 sg13g2_or2_1 _115_ (.X(_047_),
    .B(net13),
    .A(net5));
 sg13g2_nand3b_1 _116_ (.B(_046_),
    .C(_047_),
    .Y(_048_),
    .A_N(_041_));
 sg13g2_nand2_1 _117_ (.Y(_049_),
    .A(_043_),
    .B(_048_));
 sg13g2_nor2_1 _118_ (.A(_041_),
    .B(_042_),
    .Y(_050_));
 sg13g2_mux2_1 _119_ (.A0(_049_),
    .A1(_043_),
    .S(_050_),
    .X(_051_));
 sg13g2_nor2_1 _120_ (.A(_043_),
    .B(_048_),
    .Y(_052_));
 sg13g2_o21ai_1 _121_ (.B1(_052_),
    .Y(_053_),
    .A1(_036_),
    .A2(_040_));
 sg13g2_nand3_1 _122_ (.B(_051_),
    .C(_053_),
    .A(_045_),
    .Y(net26));
 sg13g2_o21ai_1 _123_ (.B1(_013_),
    .Y(_054_),
    .A1(_005_),
    .A2(_047_));
 sg13g2_a21oi_1 _124_ (.A1(_013_),
    .A2(_020_),
    .Y(_055_),
    .B1(_005_));
 sg13g2_nand2_1 _125_ (.Y(_056_),
    .A(_012_),
    .B(_055_));
 sg13g2_o21ai_1 _126_ (.B1(_056_),
    .Y(_057_),
    .A1(_012_),
    .A2(_054_));
 sg13g2_a21o_1 _127_ (.A2(_028_),
    .A1(_024_),
    .B1(_029_),
    .X(_058_));
 sg13g2_nor4_1 _128_ (.A(_012_),
    .B(_005_),
    .C(_019_),
    .D(_020_),
    .Y(_059_));
 sg13g2_o21ai_1 _129_ (.B1(_059_),
    .Y(_060_),
    .A1(_008_),
    .A2(_058_));
 sg13g2_xor2_1 _130_ (.B(net13),
    .A(net5),
    .X(_061_));
 sg13g2_nand4_1 _131_ (.B(_013_),
    .C(_009_),
    .A(_012_),
    .Y(_062_),
    .D(_061_));
 sg13g2_a21o_1 _132_ (.A2(_058_),
    .A1(_037_),
    .B1(_062_),
    .X(_063_));
 sg13g2_nand3_1 _133_ (.B(_060_),
    .C(_063_),
    .A(_057_),
    .Y(net25));
 sg13g2_nand2_1 _134_ (.Y(_064_),
    .A(net12),
    .B(_047_));
 sg13g2_nand2_1 _135_ (.Y(_065_),
    .A(net4),
    .B(_047_));
 sg13g2_a221oi_1 _136_ (.B2(_065_),
    .C1(_029_),
    .B1(_064_),
    .A1(_024_),
    .Y(_066_),
    .A2(_028_));
 sg13g2_a21oi_1 _137_ (.A1(_019_),
    .A2(_047_),
    .Y(_067_),
    .B1(_020_));
 sg13g2_nand2b_1 _138_ (.Y(_068_),
    .B(_067_),
    .A_N(_066_));
 sg13g2_xor2_1 _139_ (.B(_068_),
    .A(_046_),
    .X(net24));
 sg13g2_nor2_1 _140_ (.A(_036_),
    .B(_040_),
    .Y(_069_));
 sg13g2_xnor2_1 _141_ (.Y(net23),
    .A(_069_),
    .B(_061_));
 sg13g2_xnor2_1 _142_ (.Y(_070_),
    .A(net4),
    .B(net12));
 sg13g2_xnor2_1 _143_ (.Y(net22),
    .A(_030_),
    .B(_070_));
 sg13g2_xor2_1 _144_ (.B(net11),
    .A(net3),
    .X(_071_));
 sg13g2_xnor2_1 _145_ (.Y(net21),
    .A(_035_),
    .B(_071_));
 sg13g2_nand2_1 _146_ (.Y(_000_),
    .A(net9),
    .B(net17));
 sg13g2_o21ai_1 _147_ (.B1(net1),
    .Y(_001_),
    .A1(net9),
    .A2(net17));
 sg13g2_nand2_1 _148_ (.Y(_002_),
    .A(_000_),
    .B(_001_));
 sg13g2_xnor2_1 _149_ (.Y(_003_),
    .A(net2),
    .B(net10));
 sg13g2_xnor2_1 _150_ (.Y(net20),
    .A(_002_),
    .B(_003_));
 sg13g2_xnor2_1 _151_ (.Y(_004_),
    .A(net9),
    .B(net17));
 sg13g2_xnor2_1 _152_ (.Y(net19),
    .A(net1),
    .B(_004_));
 sg13g2_buf_1 input1 (.A(A[0]),
    .X(net1));
 sg13g2_buf_1 input10 (.A(B[1]),
    .X(net10));
 sg13g2_buf_1 input11 (.A(B[2]),
    .X(net11));
 sg13g2_buf_1 input12 (.A(B[3]),
    .X(net12));
 sg13g2_buf_1 input13 (.A(B[4]),
    .X(net13));
 sg13g2_buf_1 input14 (.A(B[5]),
    .X(net14));
 sg13g2_buf_1 input15 (.A(B[6]),
    .X(net15));
 sg13g2_buf_1 input16 (.A(B[7]),
    .X(net16));
 sg13g2_buf_1 input17 (.A(CI),
    .X(net17));
 sg13g2_buf_1 input2 (.A(A[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(A[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(A[3]),
    .X(net4));
 sg13g2_buf_1 input5 (.A(A[4]),
    .X(net5));
 sg13g2_buf_1 input6 (.A(A[5]),
    .X(net6));
 sg13g2_buf_1 input7 (.A(A[6]),
    .X(net7));
 sg13g2_buf_1 input8 (.A(A[7]),
    .X(net8));
 sg13g2_buf_1 input9 (.A(B[0]),
    .X(net9));
 sg13g2_buf_1 output18 (.A(net18),
    .X(CO));
 sg13g2_buf_1 output19 (.A(net19),
    .X(S[0]));
 sg13g2_buf_1 output20 (.A(net20),
    .X(S[1]));
 sg13g2_buf_1 output21 (.A(net21),
    .X(S[2]));
 sg13g2_buf_1 output22 (.A(net22),
    .X(S[3]));
 sg13g2_buf_1 output23 (.A(net23),
    .X(S[4]));
 sg13g2_buf_1 output24 (.A(net24),
    .X(S[5]));
 sg13g2_buf_1 output25 (.A(net25),
    .X(S[6]));
 sg13g2_buf_1 output26 (.A(net26),
    .X(S[7]));
endmodule
