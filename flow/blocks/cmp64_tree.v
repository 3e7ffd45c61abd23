// 64-bit tree comparator (G/EQ tree of A High-Speed 64-Bit Binary Comparator, section III, "existing design"), on Yarq cells.
// Stage 0: one CMPENC_X1 a bit, G = !A & B, EQ = !(A ^ B).
// Stages 1..6 alternate polarity as the paper's tree does, with no inverter between levels: odd levels
// CMPMRGN_X1 (true in, inverted out: GN = !(G1 | EQ1 & G0), EQN = !(EQ1 & EQ0)), even levels CMPMRGP_X1
// (inverted in, true out: G = !(GN1 & (EQN1 | GN0)), EQ = !(EQN1 | EQN0)); level 6 is even, so the
// outputs are true.
// A_LT_B = G[63:0] (B bigger), A_EQU_B = EQ[63:0], A_GT_B = NOR2(A_LT_B, A_EQU_B).
// Multi-output cells are instantiated here because ABC cannot map them.
module cmp64_tree (A, B, A_LT_B, A_EQU_B, A_GT_B);
  input  [63:0] A, B;
  output A_LT_B, A_EQU_B, A_GT_B;

  // level k holds 64 >> k groups; all levels packed in one vector, level k at offset 128 - (128 >> k)
  wire [126:0] g, q;

  genvar i, k;
  generate
    for (i = 0; i < 64; i = i + 1) begin : enc
      CMPENC_X1 u (.A(A[i]), .B(B[i]), .G(g[i]), .EQ(q[i]));
    end
    // level k holds inverted G/EQ for odd k, true for even k
    for (k = 1; k <= 6; k = k + 1) begin : lvl
      for (i = 0; i < (64 >> k); i = i + 1) begin : mrg
        if (k % 2) begin : n
          CMPMRGN_X1 u (.G1(g[128 - (128 >> (k - 1)) + 2 * i + 1]), .EQ1(q[128 - (128 >> (k - 1)) + 2 * i + 1]),
                        .G0(g[128 - (128 >> (k - 1)) + 2 * i]),     .EQ0(q[128 - (128 >> (k - 1)) + 2 * i]),
                        .GN(g[128 - (128 >> k) + i]),               .EQN(q[128 - (128 >> k) + i]));
        end else begin : p
          CMPMRGP_X1 u (.GN1(g[128 - (128 >> (k - 1)) + 2 * i + 1]), .EQN1(q[128 - (128 >> (k - 1)) + 2 * i + 1]),
                        .GN0(g[128 - (128 >> (k - 1)) + 2 * i]),     .EQN0(q[128 - (128 >> (k - 1)) + 2 * i]),
                        .G(g[128 - (128 >> k) + i]),                 .EQ(q[128 - (128 >> k) + i]));
        end
      end
    end
  endgenerate

  assign A_LT_B  = g[126];
  assign A_EQU_B = q[126];
  NOR2_X1 gt (.A(g[126]), .B(q[126]), .Y(A_GT_B));
endmodule
