// cells_all after place and route (OpenROAD netlist) against its RTL (flow/blocks/cells_all.v, renamed
// cells_all_ref), both on the lib/yarq.v models: all 256 input combinations, counted as they are checked; an unknown
// output bit on either side counts as a mismatch.
`timescale 1ns/1ps
module tb_cells_all;
  reg [7:0] in;
  wire [43:0] y, y_ref;
  integer i, bad, checked;
  cells_all     dut (.a(in[0]), .b(in[1]), .c(in[2]), .d(in[3]), .e(in[4]), .f(in[5]), .g(in[6]), .h(in[7]), .y(y));
  cells_all_ref ref (.a(in[0]), .b(in[1]), .c(in[2]), .d(in[3]), .e(in[4]), .f(in[5]), .g(in[6]), .h(in[7]), .y(y_ref));
  initial begin
    bad = 0; checked = 0;
    for (i = 0; i < 256; i = i + 1) begin
      in = i; #5;
      checked = checked + 1;
      // An unknown bit on either side is a mismatch too: two equal X's prove nothing.
      if (y !== y_ref || ^y === 1'bx || ^y_ref === 1'bx) begin
        bad = bad + 1;
        if (bad <= 5) $display("CELLS_ALL MISMATCH in=%b y=%b ref=%b", in, y, y_ref);
      end
    end
    $display("CELLS_ALL checked=%0d mismatches=%0d", checked, bad);
    if (bad != 0) $fatal(1, "CELLS_ALL FAILED");
    $finish;
  end
endmodule
