// ------------------------------------------------------------------------------
// levels_legal.v    core input shifted up and buffered onto VDDH
// ------------------------------------------------------------------------------
module legal (CORE_IN, OUT);
  (* supply = "VDD" *)  input  CORE_IN;
  (* supply = "VDDH" *) output OUT;
  wire shifted;

  LSUP_XC_X1 u_shifter (.A(CORE_IN), .Y(shifted));
  BUF_X2     u_buffer  (.A(shifted), .Y(OUT));
endmodule
