// All 65536 (A, B) cases of cmp8 against a behavioural reference (A < B, A == B, A > B).
// Prints 'CMP8 checked=<n> mismatches=<m>'; any mismatch (or an X/Z output) ends in $fatal.
`timescale 1ns/1ps
module tb_cmp8;
  reg  [7:0] A, B;
  wire lt, eq, gt;
  integer a, b, checked, bad;

  cmp8 dut (.A(A), .B(B), .A_LT_B(lt), .A_EQU_B(eq), .A_GT_B(gt));

  initial begin
    checked = 0;
    bad = 0;
    for (a = 0; a < 256; a = a + 1)
      for (b = 0; b < 256; b = b + 1) begin
        A = a;
        B = b;
        #5;  // settle (cell delays of the models' specify blocks are well below this)
        checked = checked + 1;
        if (lt !== (A < B) || eq !== (A == B) || gt !== (A > B)) begin
          bad = bad + 1;
          if (bad <= 5)
            $display("CMP8 MISMATCH A=%0d B=%0d: lt=%b eq=%b gt=%b, want %b %b %b",
                     A, B, lt, eq, gt, A < B, A == B, A > B);
        end
      end
    $display("CMP8 checked=%0d mismatches=%0d", checked, bad);
    if (bad != 0 || checked != 65536)
      $fatal(1, "CMP8 FAILED: %0d mismatches in %0d cases", bad, checked);
    $display("CMP8 PASS");
    $finish;
  end
endmodule
