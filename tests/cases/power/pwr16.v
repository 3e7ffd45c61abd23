// Power cross-check block (scripts/block_power.py): two bytes of the comparator trees as the blocks build
// them, with nothing between the cells (no wires): byte 0 as cmp64_tree (CMPENC_X1, then CMPMRGN_X1 /
// CMPMRGP_X1 / CMPMRGN_X1), byte 1 as cmp64_mod's byte trees (CMPENCN_X1, then CMPMRGP_X1 / CMPMRGN_X1 /
// CMPMRGP_X2); A[0] and B[0] come in through BUF_X1 port buffers.
module pwr16 (A, B, GN0, EQN0, G1, EQ1);
  input  [15:0] A, B;
  output GN0, EQN0, G1, EQ1;
  wire a0, b0;
  wire [14:0] g, q, h, r;
  BUF_X1 ba (.A(A[0]), .X(a0));
  BUF_X1 bb (.A(B[0]), .X(b0));
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : enc
      if (i == 0) begin : p
        CMPENC_X1 u (.A(a0), .B(b0), .G(g[0]), .EQ(q[0]));
      end else begin : b
        CMPENC_X1 u (.A(A[i]), .B(B[i]), .G(g[i]), .EQ(q[i]));
      end
      CMPENCN_X1 v (.A(A[8+i]), .B(B[8+i]), .GN(h[i]), .EQN(r[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : m1
      CMPMRGN_X1 u (.G1(g[2*i+1]), .EQ1(q[2*i+1]), .G0(g[2*i]), .EQ0(q[2*i]), .GN(g[8+i]), .EQN(q[8+i]));
      CMPMRGP_X1 v (.GN1(h[2*i+1]), .EQN1(r[2*i+1]), .GN0(h[2*i]), .EQN0(r[2*i]), .G(h[8+i]), .EQ(r[8+i]));
    end
    for (i = 0; i < 2; i = i + 1) begin : m2
      CMPMRGP_X1 u (.GN1(g[8+2*i+1]), .EQN1(q[8+2*i+1]), .GN0(g[8+2*i]), .EQN0(q[8+2*i]), .G(g[12+i]), .EQ(q[12+i]));
      CMPMRGN_X1 v (.G1(h[8+2*i+1]), .EQ1(r[8+2*i+1]), .G0(h[8+2*i]), .EQ0(r[8+2*i]), .GN(h[12+i]), .EQN(r[12+i]));
    end
  endgenerate
  CMPMRGN_X1 m3u (.G1(g[13]), .EQ1(q[13]), .G0(g[12]), .EQ0(q[12]), .GN(GN0), .EQN(EQN0));
  CMPMRGP_X2 m3v (.GN1(h[13]), .EQN1(r[13]), .GN0(h[12]), .EQN0(r[12]), .G(G1), .EQ(EQ1));
endmodule
