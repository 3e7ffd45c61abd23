// QA v2 case: clean Verilog models built from gate primitives, internal wires (one declared with its value),
// ~ and ?: operators, and QAND from instances of QENC (named) and of a local module (positional).
module QENC (input A, input B, output G, output EQ);
  wire an;
  not i0 (an, A);
  and i1 (G, an, B);
  xnor (EQ, A, B);
  specify
    (A => G) = (0, 0);
    (B => G) = (0, 0);
    (A => EQ) = (0, 0);
    (B => EQ) = (0, 0);
  endspecify
endmodule

module QMRG (input G1, input EQ1, input G0, input EQ0, output G, output EQ);
  wire n1;
  wire t = ~n1;
  nand #1 u0 (n1, EQ1, G0);
  assign G = G1 ? 1'b1 : t;
  assign EQ = ~(~EQ1 | ~EQ0);
  specify
    (G1 => G) = (0, 0);
    (EQ1 => G) = (0, 0);
    (G0 => G) = (0, 0);
    (EQ1 => EQ) = (0, 0);
    (EQ0 => EQ) = (0, 0);
  endspecify
endmodule

module QTIE (output Y);
  supply1 hi;
  buf (Y, hi);
endmodule

module QTAP ();
endmodule

module QINVL (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule

// QAND: n = !A & B from QENC, Y = B & !n = A & B.
module QAND (A, B, Y);
  input A, B;
  output Y;
  wire n, nn;
  QENC u0 (.A(A), .B(B), .G(n), .EQ());
  QINVL u1 (n, nn);
  and (Y, B, nn);
  specify
    (A => Y) = (0, 0);
    (B => Y) = (0, 0);
  endspecify
endmodule
