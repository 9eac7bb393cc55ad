// ------------------------------------------------------------------------------
// levels_garbled.v    instance with a positional connection and no semicolon
// ------------------------------------------------------------------------------
module garbled (IN, OUT);
  (* supply = "VDDH" *) input  IN;
  (* supply = "VDDH" *) output OUT;

  INV_X1 u_inverter (IN, OUT)
endmodule
