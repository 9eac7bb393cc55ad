// ------------------------------------------------------------------------------
// BUF_X2.v    always-on buffer on VDDH
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module BUF_X2 (A, Y, VDD, VDDH, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  wire powered = (VDDH === 1'b1) && (VSS === 1'b0);

  assign Y = powered ? A : 1'bx;

  // delays generated from ocels_typ_1p20V_3p30V_25C.lib by ocels.views.verilog
  specify
    (A => Y) = (0.2335, 0.2399);
  endspecify
endmodule
`endcelldefine
