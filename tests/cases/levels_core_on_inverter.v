// ------------------------------------------------------------------------------
// levels_core_on_inverter.v    core buffer output on an always-on input
// ------------------------------------------------------------------------------
module core_on_inverter (CORE_IN, OUT);
  (* supply = "VDD" *)  input  CORE_IN;
  (* supply = "VDDH" *) output OUT;
  wire core;

  CORE_BUF_X1 u_core     (.A(CORE_IN), .Y(core));
  INV_X1      u_inverter (.A(core), .Y(OUT));
endmodule
