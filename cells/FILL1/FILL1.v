// ------------------------------------------------------------------------------
// FILL1.v    filler, no logic
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module FILL1 (VDD, VDDH, VSS);
  inout VDD;
  inout VDDH;
  inout VSS;
endmodule
`endcelldefine
