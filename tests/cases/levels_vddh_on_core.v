// ------------------------------------------------------------------------------
// levels_vddh_on_core.v    always-on output on the shifter's core input
// ------------------------------------------------------------------------------
module vddh_on_core (IN, OUT);
  (* supply = "VDDH" *) input  IN;
  (* supply = "VDDH" *) output OUT;
  wire inverted;

  INV_X1     u_inverter (.A(IN), .Y(inverted));
  LSUP_XC_X1 u_shifter  (.A(inverted), .Y(OUT));
endmodule
