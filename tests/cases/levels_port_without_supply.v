// ------------------------------------------------------------------------------
// levels_port_without_supply.v    input port with no declared supply
// ------------------------------------------------------------------------------
module port_without_supply (IN, OUT);
  input                 IN;
  (* supply = "VDDH" *) output OUT;

  INV_X1 u_inverter (.A(IN), .Y(OUT));
endmodule
