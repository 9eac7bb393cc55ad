// ------------------------------------------------------------------------------
// LCRFF_X1.v    retention flip-flop, slave held on VDDH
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

  wire core = (VDD === 1'b1) && (VSS === 1'b0);
  wire held = (VDDH === 1'b1) && (VSS === 1'b0);

  reg master;
  reg state;

  // master on VDD
  always @*
    if (!core)
      master = 1'bx;
    else if (CLK === 1'b0)
      master = D;
    else if (CLK !== 1'b1 && master !== D)
      master = 1'bx;

  // The pass network copies the master into the slave for as long as CLK is
  // high and VDD is up. VDD that returns with CLK high therefore writes the
  // unknown master, while a CLK that rises with VDD off writes nothing.
  always @*
    if (!held)
      state = 1'bx;
    else if (core && CLK === 1'b1)
      state = master;
    else if (core && CLK !== 1'b0 && state !== master)
      state = 1'bx;

  assign Q = core ? state : 1'bx;

  // delays generated from ocels_typ_1p20V_3p30V_25C.lib by ocels.views.verilog
  specify
    (posedge CLK => (Q +: D)) = (1.481, 11.42);
    $setup(D, posedge CLK, 0.1117);
    $hold(posedge CLK, D, 0.00625);
    $width(posedge CLK, 5.76);
  endspecify
endmodule
`endcelldefine
