// acscl_scl__or2_1: functional model from acscl/cells/models/acscl_scl__or2_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential or2: Z = A | B, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__or2_1 ( input A, input A_N, input B, input B_N, output Z, output Z_N);
  wire ok = 1'b1 & (A ^ A_N) & (B ^ B_N);
  wire f = A | B;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (378.361, 378.691);
    (B +=> Z) = (405.520, 440.308);
    (A -=> Z_N) = (378.691, 378.361);
    (B -=> Z_N) = (440.308, 405.520);
  endspecify
endmodule
`endcelldefine
