// ------------------------------------------------------------------------------
// LSUP_XC_X1.v    level-up shifter that holds Y while VDD is off
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module LSUP_XC_X1 (A, Y, VDD, VDDH, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  wire held    = (VDDH === 1'b1) && (VSS === 1'b0);
  wire powered = held && (VDD === 1'b1);

  // The latch on VDDH keeps the last value written while VDD is off, and
  // loses it with VDDH, so that a restored VDDH alone gives x until VDD writes.
  reg state;

  always @*
    if (!held)
      state = 1'bx;
    else if (powered)
      state = A;

  assign Y = state;

  // delays generated from ocels_typ_1p20V_3p30V_25C.lib by ocels.views.verilog
  specify
    (A => Y) = (0.5166, 0.9869);
  endspecify
endmodule
`endcelldefine
