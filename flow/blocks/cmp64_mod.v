// Modified 64-bit comparator (A High-Speed 64-Bit Binary Comparator, section IV), on Yarq cells:
// eight 8-bit G/EQ trees (bytes 0..7, byte 7 most significant), then the AND-gate structure
//   Y_j = LT_j & EQ_{j+1} & ... & EQ_7 (j = 0..6), YL = NOR(Y0..Y6, LT_7), A_LT_B = !YL,
//   YE = EQ_0 & ... & EQ_7 = A_EQU_B, A_GT_B = NOR2(A_LT_B, A_EQU_B).
// YE is the paper's 8-input AND (AND8_X1: 4 NAND2, 2 NOR2, AND2); Y0, on the critical path, is the same
// structure without its output inverter (NAND8_X1), and the OR takes it inverted; Y3..Y6 AND5/AND4/AND3/AND2;
// the 7- and 6-input Y1, Y2 and the 8-input OR are left to Yosys/ABC to map onto our cells.
module cmp8_tree (A, B, LT, EQ);
  input [7:0] A, B;
  output LT, EQ;
  // The paper's alternating tree on a byte: inverted encoders, then merges P (inverted in, true out),
  // N (true in, inverted out), P again, so the byte's LT/EQ come out true with no inverter between levels.
  // The last merge drives the byte EQ's fan-out of up to eight AND inputs: the X2 drive.
  wire [14:0] g, q;   // 8 bits (inverted), 4 pairs (true), 2 nibbles (inverted), 1 byte (true)
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : enc
      CMPENCN_X1 u (.A(A[i]), .B(B[i]), .GN(g[i]), .EQN(q[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : m1
      CMPMRGP_X1 u (.GN1(g[2*i+1]), .EQN1(q[2*i+1]), .GN0(g[2*i]), .EQN0(q[2*i]), .G(g[8+i]), .EQ(q[8+i]));
    end
    for (i = 0; i < 2; i = i + 1) begin : m2
      CMPMRGN_X1 u (.G1(g[8+2*i+1]), .EQ1(q[8+2*i+1]), .G0(g[8+2*i]), .EQ0(q[8+2*i]), .GN(g[12+i]), .EQN(q[12+i]));
    end
  endgenerate
  CMPMRGP_X2 m3 (.GN1(g[13]), .EQN1(q[13]), .GN0(g[12]), .EQN0(q[12]), .G(LT), .EQ(EQ));
endmodule

module cmp64_mod (A, B, A_LT_B, A_EQU_B, A_GT_B);
  input  [63:0] A, B;
  output A_LT_B, A_EQU_B, A_GT_B;
  wire [7:0] lt, eq;
  wire [6:1] y;
  wire y0n;   // !Y0

  genvar j;
  generate
    for (j = 0; j < 8; j = j + 1) begin : grp
      cmp8_tree t (.A(A[8*j+7:8*j]), .B(B[8*j+7:8*j]), .LT(lt[j]), .EQ(eq[j]));
    end
  endgenerate

  NAND8_X1 y0 (.A(lt[0]), .B(eq[1]), .C(eq[2]), .D(eq[3]), .E(eq[4]), .F(eq[5]), .G(eq[6]), .H(eq[7]), .Y(y0n));
  assign y[1] = lt[1] & eq[2] & eq[3] & eq[4] & eq[5] & eq[6] & eq[7];
  assign y[2] = lt[2] & eq[3] & eq[4] & eq[5] & eq[6] & eq[7];
  AND5_X1 y3 (.A(lt[3]), .B(eq[4]), .C(eq[5]), .D(eq[6]), .E(eq[7]), .X(y[3]));
  AND4_X1 y4 (.A(lt[4]), .B(eq[5]), .C(eq[6]), .D(eq[7]), .X(y[4]));
  AND3_X1 y5 (.A(lt[5]), .B(eq[6]), .C(eq[7]), .X(y[5]));
  AND2_X1 y6 (.A(lt[6]), .B(eq[7]), .X(y[6]));
  assign A_LT_B = ~y0n | (|{y, lt[7]});
  AND8_X1 ye (.A(eq[0]), .B(eq[1]), .C(eq[2]), .D(eq[3]), .E(eq[4]), .F(eq[5]), .G(eq[6]), .H(eq[7]), .X(A_EQU_B));
  NOR2_X1 gt (.A(A_LT_B), .B(A_EQU_B), .Y(A_GT_B));
endmodule
