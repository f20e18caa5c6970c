// uguisu_half_c_1: written by python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog from build/lib/uguisu_typ_1p20V_25C.lib; specify delays at 0.0966 ns input transition and 0.0234 pF load
`timescale 1ns / 1ps
`celldefine
module uguisu_half_c_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A & ~B) ? 1'bz : ~A;

  specify
    (A => Y) = (0.113634, -0.0271333);
    (B => Y) = (-0.0376676, 0.101168);
  endspecify
endmodule
`endcelldefine
