// uguisu_acff_1: written by python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog from build/lib/uguisu_typ_1p20V_25C.lib; specify delays at 0.0966 ns input transition and 0.0234 pF load, checks at 0.0186 ns transitions
`timescale 1ns / 1ps
`celldefine
module uguisu_acff_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  reg IQ;

  always @(posedge CLK) IQ <= D;
  assign Q = IQ;

  specify
    (posedge CLK => (Q : D)) = (0.303097, 1.16049);
    $setuphold(posedge CLK, posedge D, 0.8375, -0.0796875);
    $setuphold(posedge CLK, negedge D, 0.359375, -0.0875);
    $width(posedge CLK, 0.215845);
    $width(negedge CLK, 0.569391);
  endspecify
endmodule
`endcelldefine
