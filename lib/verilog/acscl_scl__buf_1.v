// acscl_scl__buf_1: functional model from acscl/cells/models/acscl_scl__buf_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential buffer; an input pair that is not complementary gives x.
module acscl_scl__buf_1 (input A, input A_N, output Z, output Z_N);
  wire ok = A ^ A_N;
  assign Z   = ok ? A  : 1'bx;
  assign Z_N = ok ? ~A : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (389.696, 389.802);
    (A -=> Z_N) = (389.802, 389.696);
  endspecify
endmodule
`endcelldefine
