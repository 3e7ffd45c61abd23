// A block that uses every logic cell of Yarq once or more; TAP and FILL* come from tapcell and filler
// placement, TIEHI/TIELO drive the two constant outputs. Each output port observes one cell, so no
// cell can be optimised away; the test counts each master in the routed netlist.
module cells_all (a, b, c, d, e, f, g, h, y);
  input  a, b, c, d, e, f, g, h;
  output [43:0] y;
  wire n1, n2, n3, gg, qq, gn, qn, en, eq;

  INV_X1     u_inv1  (.A(a), .Y(y[0]));
  INV_X2     u_inv2  (.A(b), .Y(y[1]));
  INV_X4     u_inv4  (.A(c), .Y(y[2]));
  BUF_X2     u_buf2  (.A(d), .X(y[3]));
  BUF_X4     u_buf4  (.A(e), .X(y[4]));
  NAND2_X1   u_nand2 (.A(a), .B(b), .Y(y[5]));
  NOR2_X1    u_nor2  (.A(c), .B(d), .Y(y[6]));
  NAND3_X1   u_nand3 (.A(e), .B(f), .C(g), .Y(y[7]));
  AND2_X1    u_and2  (.A(f), .B(g), .X(y[8]));
  AND3_X1    u_and3  (.A(a), .B(c), .C(e), .X(y[9]));
  AND4_X1    u_and4  (.A(b), .B(d), .C(f), .D(h), .X(y[10]));
  AND5_X1    u_and5  (.A(a), .B(b), .C(c), .D(d), .E(h), .X(y[11]));
  AND8_X1    u_and8  (.A(a), .B(b), .C(c), .D(d), .E(e), .F(f), .G(g), .H(h), .X(y[12]));
  NAND8_X1   u_nand8 (.A(h), .B(g), .C(f), .D(e), .E(d), .F(c), .G(b), .H(a), .Y(y[24]));
  XNOR2_X1   u_xnor1 (.A(g), .B(h), .Y(y[13]));
  XNOR2_X2   u_xnor2 (.A(a), .B(h), .Y(y[14]));
  CMPENC_X1  u_enc1  (.A(a), .B(b), .G(n1), .EQ(n2));
  CMPENC_X1  u_enc0  (.A(c), .B(d), .G(n3), .EQ(y[15]));
  CMPMRG_X1  u_mrg   (.G1(n1), .EQ1(n2), .G0(n3), .EQ0(y[15]), .G(gg), .EQ(qq));
  CMPMRGN_X1 u_mrgn  (.G1(gg), .EQ1(qq), .G0(e), .EQ0(f), .GN(gn), .EQN(qn));
  assign y[16] = gg;
  assign y[17] = qq;
  assign y[18] = gn;
  assign y[19] = qn;
  assign y[20] = n1;
  assign y[21] = n2;
  MX2_X1     u_mx2   (.A0(c), .A1(g), .S(h), .X(y[25]));
  NAND2_X2   u_nand22 (.A(e), .B(h), .Y(y[26]));
  NOR2_X2    u_nor22 (.A(f), .B(h), .Y(y[27]));
  INV_X8     u_inv8  (.A(d), .Y(y[28]));
  BUF_X8     u_buf8  (.A(f), .X(y[29]));
  XOR2_X1    u_xor1  (.A(b), .B(g), .Y(y[30]));
  CMPMRGP_X1 u_mrgp  (.GN1(gn), .EQN1(qn), .GN0(g), .EQN0(h), .G(y[31]), .EQ(y[32]));
  BUF_X1     u_buf1  (.A(c), .X(y[33]));
  CMPENCN_X1 u_encn  (.A(e), .B(a), .GN(en), .EQN(eq));
  CMPMRGP_X2 u_mrgp2 (.GN1(en), .EQN1(eq), .GN0(d), .EQN0(b), .G(y[35]), .EQ(y[36]));
  assign y[34] = en;
  A21OI_X1   u_a21oi (.A1(a), .A2(d), .B1(g), .Y(y[37]));
  A21O_X1    u_a21o  (.A1(b), .A2(e), .B1(h), .X(y[38]));
  O21AI_X1   u_o21ai (.A1(c), .A2(f), .B1(a), .Y(y[39]));
  A22OI_X1   u_a22oi (.A1(d), .A2(g), .B1(b), .B2(h), .Y(y[40]));
  A221OI_X1  u_a221oi (.A1(a), .A2(e), .B1(c), .B2(g), .C1(h), .Y(y[41]));
  A21OI_X2   u_a21oi2 (.A1(b), .A2(f), .B1(d), .Y(y[42]));
  O21AI_X2   u_o21ai2 (.A1(e), .A2(g), .B1(c), .Y(y[43]));
  TIEHI      u_hi    (.HI(y[22]));
  TIELO      u_lo    (.LO(y[23]));
endmodule
