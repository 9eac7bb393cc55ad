// ------------------------------------------------------------------------------
// INV_X1.v    always-on inverter on VDDH
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module INV_X1 (A, Y, VDD, VDDH, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VDDH;
  inout  VSS;

  wire powered = (VDDH === 1'b1) && (VSS === 1'b0);

  assign Y = powered ? ~A : 1'bx;

  // delays generated from ocels_typ_1p20V_3p30V_25C.lib by ocels.views.verilog
  specify
    (A => Y) = (0.2061, 0.1565);
  endspecify
endmodule
`endcelldefine
