// ------------------------------------------------------------------------------
// header_outputs.v    outputs declared in the module header
// ------------------------------------------------------------------------------
module HEADER_OUTPUTS (input A, output wire YN, output Y,
                       inout VDD, inout VDDH, inout VSS);
  assign YN = ~A;
  assign Y  = A;
endmodule
