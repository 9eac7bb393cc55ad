// ------------------------------------------------------------------------------
// levels_pin_not_in_liberty.v    inverter with a pin its Liberty lacks
// ------------------------------------------------------------------------------
module pin_not_in_liberty (IN, OUT);
  (* supply = "VDDH" *) input  IN;
  (* supply = "VDDH" *) output OUT;

  INV_X1 u_inverter (.A(IN), .B(IN), .Y(OUT));
endmodule
