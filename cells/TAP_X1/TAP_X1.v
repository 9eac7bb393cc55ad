// ------------------------------------------------------------------------------
// TAP_X1.v    substrate and NWell ties
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module TAP_X1 (VDD, VDDH, VSS);
  inout VDD;
  inout VDDH;
  inout VSS;
endmodule
`endcelldefine
