// Behavioural models of the Yarq cells that flow/blocks/cmp64_{tree,mod}.v instantiate, for the
// kit-cell run (flow/kit, make kit-blocks): Yosys reads them as ordinary modules, flattens them into
// the block, and ABC maps the logic onto sg13g2_* cells. Functions match lib/yarq.v (no specify).
module CMPENC_X1 (A, B, G, EQ);
  input A, B;
  output G, EQ;
  assign G  = ~A & B;
  assign EQ = ~(A ^ B);
endmodule

module CMPENCN_X1 (A, B, GN, EQN);
  input A, B;
  output GN, EQN;
  assign GN  = A | ~B;
  assign EQN = A ^ B;
endmodule

module CMPMRG_X1 (G1, EQ1, G0, EQ0, G, EQ);
  input G1, EQ1, G0, EQ0;
  output G, EQ;
  assign G  = G1 | (EQ1 & G0);
  assign EQ = EQ1 & EQ0;
endmodule

module CMPMRGN_X1 (G1, EQ1, G0, EQ0, GN, EQN);
  input G1, EQ1, G0, EQ0;
  output GN, EQN;
  assign GN  = ~(G1 | (EQ1 & G0));
  assign EQN = ~(EQ1 & EQ0);
endmodule

module CMPMRGP_X1 (GN1, EQN1, GN0, EQN0, G, EQ);
  input GN1, EQN1, GN0, EQN0;
  output G, EQ;
  assign G  = ~(GN1 & (EQN1 | GN0));
  assign EQ = ~(EQN1 | EQN0);
endmodule

module CMPMRGP_X2 (GN1, EQN1, GN0, EQN0, G, EQ);
  input GN1, EQN1, GN0, EQN0;
  output G, EQ;
  assign G  = ~(GN1 & (EQN1 | GN0));
  assign EQ = ~(EQN1 | EQN0);
endmodule

module AND8_X1 (A, B, C, D, E, F, G, H, X);
  input A, B, C, D, E, F, G, H;
  output X;
  assign X = A & B & C & D & E & F & G & H;
endmodule

module NAND8_X1 (A, B, C, D, E, F, G, H, Y);
  input A, B, C, D, E, F, G, H;
  output Y;
  assign Y = ~(A & B & C & D & E & F & G & H);
endmodule

module AND5_X1 (A, B, C, D, E, X);
  input A, B, C, D, E;
  output X;
  assign X = A & B & C & D & E;
endmodule

module AND4_X1 (A, B, C, D, X);
  input A, B, C, D;
  output X;
  assign X = A & B & C & D;
endmodule

module AND3_X1 (A, B, C, X);
  input A, B, C;
  output X;
  assign X = A & B & C;
endmodule

module AND2_X1 (A, B, X);
  input A, B;
  output X;
  assign X = A & B;
endmodule

module NOR2_X1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
endmodule
