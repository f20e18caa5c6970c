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
    (posedge CLK => (Q : D)) = (0.446872, 0.732339);
    $setuphold(posedge CLK, posedge D, 0.59375, -0.0484375);
    $setuphold(posedge CLK, negedge D, 1.125, -0.428125);
    $width(posedge CLK, 0.288599);
    $width(negedge CLK, 1.16907);
  endspecify
endmodule
`endcelldefine
