// acscl_scl__tocmos_1: functional model from acscl/cells/models/acscl_scl__tocmos_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// STSCL to CMOS: differential A / A_N in, full-swing X out; a pair that is not complementary gives x.
module acscl_scl__tocmos_1 (input A, input A_N, output X);
  assign X = (A ^ A_N) ? A : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> X) = (320.923, 326.890);
  endspecify
endmodule
`endcelldefine
