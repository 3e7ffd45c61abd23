// QA v2 case: clean; specify paths with conditions (if), full connections (*>) and lists.
`timescale 1ns/1ps
`celldefine
module QENC (A, B, G, EQ);
  input A, B;
  output G, EQ;
  assign G = !A & B;
  assign EQ = !(A ^ B);
  specify
    (A => G) = (0, 0);
    (B => G) = (0, 0);
    if (B == 1'b1) (A => EQ) = (0.1, 0.1);
    if (B == 1'b0) (A => EQ) = (0.1, 0.1);
    if (!A) (B => EQ) = (0.1, 0.1);
    ifnone (B => EQ) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine

module QMRG (G1, EQ1, G0, EQ0, G, EQ);
  input G1;
  input EQ1;
  input G0;
  input EQ0;
  output G;
  output EQ;
  assign G = G1 | (EQ1 & G0);
  assign EQ = EQ1 & EQ0;
  specify
    specparam tpd = 0.1;
    (G1, EQ1, G0 *> G) = (tpd, tpd);
    (EQ1, EQ0 *> EQ) = tpd;
  endspecify
endmodule

module QTIE (Y);
  output Y;
  assign Y = 1'b1;
endmodule

module QTAP ();
endmodule
