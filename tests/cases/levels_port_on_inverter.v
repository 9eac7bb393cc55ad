// ------------------------------------------------------------------------------
// levels_port_on_inverter.v    core input port on an always-on input
// ------------------------------------------------------------------------------
module port_on_inverter (CORE_IN, OUT);
  (* supply = "VDD" *)  input  CORE_IN;
  (* supply = "VDDH" *) output OUT;

  INV_X1 u_inverter (.A(CORE_IN), .Y(OUT));
endmodule
