// ------------------------------------------------------------------------------
// two_outputs.v    latch model with one declaration for both outputs
// ------------------------------------------------------------------------------
module TWO_OUTPUTS (D, G, Q, QN, VDD, VDDH, VSS);
  input  D;
  input  G;
  output Q, QN;
  inout  VDD, VDDH, VSS;

  // output Z is not a port
  /* output W; */
  reg state;

  always @(*) if (G) state = D;
  assign Q  = state;
  assign QN = ~state;
endmodule
