// ------------------------------------------------------------------------------
// levels_two_bad_first.v    two nets off level, core input first
// ------------------------------------------------------------------------------
module two_bad (CORE_IN, IN, OUT, CORE_OUT);
  (* supply = "VDD" *)  input  CORE_IN;
  (* supply = "VDDH" *) input  IN;
  (* supply = "VDDH" *) output OUT;
  (* supply = "VDDH" *) output CORE_OUT;

  INV_X1     u_inverter (.A(CORE_IN), .Y(OUT));
  LSUP_XC_X1 u_shifter  (.A(IN), .Y(CORE_OUT));
endmodule
