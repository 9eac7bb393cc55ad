// ------------------------------------------------------------------------------
// levels_two_bad_second.v    two nets off level, always-on input first
// ------------------------------------------------------------------------------
module two_bad (IN, CORE_IN, CORE_OUT, OUT);
  (* supply = "VDDH" *) input  IN;
  (* supply = "VDD" *)  input  CORE_IN;
  (* supply = "VDDH" *) output CORE_OUT;
  (* supply = "VDDH" *) output OUT;

  LSUP_XC_X1 u_shifter  (.A(IN), .Y(CORE_OUT));
  INV_X1     u_inverter (.A(CORE_IN), .Y(OUT));
endmodule
