// acscl_scl__oa21_1: functional model from acscl/cells/models/acscl_scl__oa21_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.786 fF
`timescale 1ns / 1ps
`celldefine
// Differential oa21: Z = (A1 | A2) & B1, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__oa21_1 ( input A1, input A1_N, input A2, input A2_N, input B1, input B1_N, output Z, output Z_N);
  wire ok = 1'b1 & (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N);
  wire f = (A1 | A2) & B1;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A1 +=> Z) = (372.036, 375.689);
    (A2 +=> Z) = (391.434, 433.082);
    (B1 +=> Z) = (514.075, 426.554);
    (A1 -=> Z_N) = (375.689, 372.036);
    (A2 -=> Z_N) = (433.082, 391.434);
    (B1 -=> Z_N) = (426.554, 514.075);
  endspecify
endmodule
`endcelldefine
