// 8-bit G/EQ tree comparator, structural, from Yarq cells (Verilog models in lib/yarq.v).
// Bit i: CMPENC_X1 gives G = !A & B (B bigger at this bit) and EQ = !(A ^ B).
// Merge: CMPMRG_X1 from the upper group (G1, EQ1) and the lower group (G0, EQ0):
//        G = G1 | (EQ1 & G0), EQ = EQ1 & EQ0 -- bits (1,0) (3,2) (5,4) (7,6), then [3:0] [7:4], then [7:0].
// Outputs: A_LT_B = G[7:0] (B bigger), A_EQU_B = EQ[7:0], A_GT_B = NOR2(G, EQ).
module cmp8 (A, B, A_LT_B, A_EQU_B, A_GT_B);
  input  [7:0] A, B;
  output A_LT_B, A_EQU_B, A_GT_B;

  wire [7:0] g0, q0;   // per bit
  wire [3:0] g1, q1;   // 2-bit groups
  wire [1:0] g2, q2;   // 4-bit groups

  // stage 0: encoders
  CMPENC_X1 enc0 (.A(A[0]), .B(B[0]), .G(g0[0]), .EQ(q0[0]));
  CMPENC_X1 enc1 (.A(A[1]), .B(B[1]), .G(g0[1]), .EQ(q0[1]));
  CMPENC_X1 enc2 (.A(A[2]), .B(B[2]), .G(g0[2]), .EQ(q0[2]));
  CMPENC_X1 enc3 (.A(A[3]), .B(B[3]), .G(g0[3]), .EQ(q0[3]));
  CMPENC_X1 enc4 (.A(A[4]), .B(B[4]), .G(g0[4]), .EQ(q0[4]));
  CMPENC_X1 enc5 (.A(A[5]), .B(B[5]), .G(g0[5]), .EQ(q0[5]));
  CMPENC_X1 enc6 (.A(A[6]), .B(B[6]), .G(g0[6]), .EQ(q0[6]));
  CMPENC_X1 enc7 (.A(A[7]), .B(B[7]), .G(g0[7]), .EQ(q0[7]));

  // stage 1: [1:0] [3:2] [5:4] [7:6]
  CMPMRG_X1 m1_0 (.G1(g0[1]), .EQ1(q0[1]), .G0(g0[0]), .EQ0(q0[0]), .G(g1[0]), .EQ(q1[0]));
  CMPMRG_X1 m1_1 (.G1(g0[3]), .EQ1(q0[3]), .G0(g0[2]), .EQ0(q0[2]), .G(g1[1]), .EQ(q1[1]));
  CMPMRG_X1 m1_2 (.G1(g0[5]), .EQ1(q0[5]), .G0(g0[4]), .EQ0(q0[4]), .G(g1[2]), .EQ(q1[2]));
  CMPMRG_X1 m1_3 (.G1(g0[7]), .EQ1(q0[7]), .G0(g0[6]), .EQ0(q0[6]), .G(g1[3]), .EQ(q1[3]));

  // stage 2: [3:0] [7:4]
  CMPMRG_X1 m2_0 (.G1(g1[1]), .EQ1(q1[1]), .G0(g1[0]), .EQ0(q1[0]), .G(g2[0]), .EQ(q2[0]));
  CMPMRG_X1 m2_1 (.G1(g1[3]), .EQ1(q1[3]), .G0(g1[2]), .EQ0(q1[2]), .G(g2[1]), .EQ(q2[1]));

  // stage 3: [7:0]
  CMPMRG_X1 m3_0 (.G1(g2[1]), .EQ1(q2[1]), .G0(g2[0]), .EQ0(q2[0]), .G(A_LT_B), .EQ(A_EQU_B));

  // A > B when neither A < B nor A == B
  NOR2_X1 gt (.A(A_LT_B), .B(A_EQU_B), .Y(A_GT_B));
endmodule
