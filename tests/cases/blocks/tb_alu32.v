// The routed alu32 (netlist written by OpenROAD, cells from lib/yarq.v) against its RTL
// (flow/blocks/alu32.v, renamed alu32_ref): for each OP, directed cases (zeros, ones, a carry through every
// bit: A = ~B with CI = 1, a single bit at every position) and NRAND random (A, B, CI) from the fixed SEED.
// Prints 'ALU32 checked=<n> mismatches=<m>'; any mismatch -> $fatal.
`timescale 1ns/1ps
module tb_alu32;
  parameter NRAND = 5000;
  parameter SEED = 15;  // the random operands are the same on every run and machine
  reg  [31:0] A, B;
  reg         CI;
  reg  [1:0]  OP;
  wire [31:0] y, y_ref;
  wire        co, co_ref;
  integer i, op, checked, bad, seed;

  alu32     dut (.A(A), .B(B), .CI(CI), .OP(OP), .Y(y), .CO(co));
  alu32_ref ref (.A(A), .B(B), .CI(CI), .OP(OP), .Y(y_ref), .CO(co_ref));

  task check;
    begin
      #5;
      checked = checked + 1;
      if (y !== y_ref || co !== co_ref) begin
        bad = bad + 1;
        if (bad <= 5) $display("ALU32 MISMATCH OP=%0d A=%h B=%h CI=%b: Y=%h CO=%b, ref %h %b", OP, A, B, CI, y, co, y_ref, co_ref);
      end
    end
  endtask

  initial begin
    checked = 0; bad = 0; seed = SEED;
    for (op = 0; op < 4; op = op + 1) begin
      OP = op;
      A = 0; B = 0; CI = 0; check;
      A = ~32'd0; B = ~32'd0; CI = 1; check;
      A = 32'h5555_5555; B = ~A; CI = 1; check;
      A = 32'h5555_5555; B = ~A; CI = 0; check;
      for (i = 0; i < 32; i = i + 1) begin
        A = 32'd1 << i; B = 0; CI = 0; check;
        A = 0; B = 32'd1 << i; CI = 1; check;
        A = ~(32'd1 << i); B = 32'd1 << i; CI = 1; check;
      end
    end
    for (i = 0; i < NRAND; i = i + 1) begin
      A = $random(seed); B = $random(seed); {OP, CI} = $random(seed);
      check;
    end
    $display("ALU32 checked=%0d mismatches=%0d", checked, bad);
    if (bad != 0) $fatal(1, "ALU32 FAILED");
    $finish;
  end
endmodule
