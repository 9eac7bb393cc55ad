// ------------------------------------------------------------------------------
// lcrff_x1.v    flip-flop model for the Verilog specify writer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module LCRFF_X1 (D, CLK, Q, VDD, VDDH, VSS);
  input  D;
  input  CLK;
  output Q;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  reg state;

  always @(posedge CLK)
    state <= D;

  assign Q = state;

  // placeholder values until ocels.views.verilog writes them from Liberty
  specify
    (posedge CLK => (Q +: D)) = (0, 0);
    $setup(D, posedge CLK, 0);
    $hold(posedge CLK, D, 0);
    $width(posedge CLK, 0);
  endspecify
endmodule
`endcelldefine
