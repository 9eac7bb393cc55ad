// ------------------------------------------------------------------------------
// LSUP_LO_X1.v    level-up latch, Q follows D while CLK is high
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module LSUP_LO_X1 (D, CLK, Q, VDD, VDDH, VSS);
  input  D;
  input  CLK;
  output Q;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  wire held    = (VDDH === 1'b1) && (VSS === 1'b0);
  wire powered = held && (VDD === 1'b1);

  // The slave on VDDH keeps its value while CLK is low or VDD is off, since a
  // core that is off holds CLK at 0 V. An unknown CLK with D unlike the held
  // value may write it, so the state goes x.
  reg state;

  always @*
    if (!held)
      state = 1'bx;
    else if (powered && CLK === 1'b1)
      state = D;
    else if (powered && CLK !== 1'b0 && state !== D)
      state = 1'bx;

  assign Q = state;

  // delays generated from ocels_typ_1p20V_3p30V_25C.lib by ocels.views.verilog
  specify
    (D => Q) = (0.8837, 14.13);
    (posedge CLK => (Q +: D)) = (0.6827, 13.36);
    $setup(D, negedge CLK, 6.475);
    $hold(negedge CLK, D, -0.7441);
    $width(posedge CLK, 5.703);
  endspecify
endmodule
`endcelldefine
