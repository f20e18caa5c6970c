// uguisu_clocked_half_c_1: written by python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog from build/lib/uguisu_typ_1p20V_25C.lib; specify delays at 0.0966 ns input transition and 0.0234 pF load
`timescale 1ns / 1ps
`celldefine
module uguisu_clocked_half_c_1 (A, B, CLK, CLK_N, Y);
  input A;
  input B;
  input CLK;
  input CLK_N;
  output Y;

  assign Y = (~CLK | (A & ~B)) ? 1'bz : ~A;

  specify
    (A => Y) = (0.195315, -0.00666282);
    (B => Y) = (-0.0204985, 0.152558);
    (CLK => Y) = (0.182082, 0.142246);
  endspecify
endmodule
`endcelldefine
