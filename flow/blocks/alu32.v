// 32-bit ALU slice (issue 15): the datapath a library user maps first, written here in plain RTL so that
// Yosys/ABC choose the cells (the comparator blocks instance ours by hand). OP selects
//   0: Y = A + B + CI, CO = carry out;  1: Y = A & B;  2: Y = A | B;  3: Y = A ^ B  (CO = 0 for 1..3).
// The same file runs on the kit's platform (flow/kit/alu32.mk) for docs/blocks-kit.md.
module alu32 (A, B, CI, OP, Y, CO);
  input  [31:0] A, B;
  input         CI;
  input  [1:0]  OP;
  output [31:0] Y;
  output        CO;
  wire [32:0] sum = {1'b0, A} + {1'b0, B} + {32'b0, CI};
  assign Y  = OP == 2'd0 ? sum[31:0] :
              OP == 2'd1 ? A & B :
              OP == 2'd2 ? A | B : A ^ B;
  assign CO = OP == 2'd0 & sum[32];
endmodule
