// QA v2 case: the model of QTIE is left out.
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
    (A => EQ) = (0, 0);
    (B => EQ) = (0, 0);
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
    (G1 => G) = (0, 0);
    (EQ1 => G) = (0, 0);
    (G0 => G) = (0, 0);
    (EQ1 => EQ) = (0, 0);
    (EQ0 => EQ) = (0, 0);
  endspecify
endmodule

module QTAP ();
endmodule
