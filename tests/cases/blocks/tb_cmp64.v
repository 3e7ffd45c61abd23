// A routed 64-bit comparator (netlist written by OpenROAD, cells from lib/yarq.v) against the
// behavioural reference: directed cases (equal; a single differing bit at every position, both ways;
// all-ones/all-zeros) and NRAND random pairs from the fixed SEED, half of them sharing a random-length top prefix so the
// deep merge levels are exercised. Prints 'CMP64 checked=<n> mismatches=<m>'; any mismatch -> $fatal.
`timescale 1ns/1ps
module tb_cmp64;
  parameter NRAND = 20000;
  parameter SEED = 14;  // the random pairs are the same on every run and machine
  reg  [63:0] A, B;
  wire lt, eq, gt;
  integer i, k, checked, bad, seed;

  `DUT dut (.A(A), .B(B), .A_LT_B(lt), .A_EQU_B(eq), .A_GT_B(gt));

  task check;
    begin
      #5;
      checked = checked + 1;
      if (lt !== (A < B) || eq !== (A == B) || gt !== (A > B)) begin
        bad = bad + 1;
        if (bad <= 5) $display("CMP64 MISMATCH A=%h B=%h: lt=%b eq=%b gt=%b", A, B, lt, eq, gt);
      end
    end
  endtask

  initial begin
    checked = 0; bad = 0; seed = SEED;
    A = 0; B = 0; check;
    A = ~64'd0; B = ~64'd0; check;
    A = 0; B = ~64'd0; check;
    A = ~64'd0; B = 0; check;
    for (k = 0; k < 64; k = k + 1) begin
      A = {$random(seed), $random(seed)}; B = A ^ (64'd1 << k); check;
      B = A; check;
    end
    for (i = 0; i < NRAND; i = i + 1) begin
      A = {$random(seed), $random(seed)};
      B = {$random(seed), $random(seed)};
      if (i % 2) begin
        k = {$random(seed)} % 64;
        B = (A & ~((64'd1 << k) - 1)) | (B & ((64'd1 << k) - 1));  // equal above bit k
      end
      check;
    end
    $display("CMP64 checked=%0d mismatches=%0d", checked, bad);
    if (bad != 0) $fatal(1, "CMP64 FAILED");
    $finish;
  end
endmodule
