// ------------------------------------------------------------------------------
// TIEHI_X1.v    tie to VDDH
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module TIEHI_X1 (Y, VDD, VDDH, VSS);
  output Y;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  wire powered = (VDDH === 1'b1) && (VSS === 1'b0);

  assign Y = powered ? 1'b1 : 1'bx;
endmodule
`endcelldefine
