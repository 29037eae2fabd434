// acscl_scl__oa22_1: functional model from acscl/cells/models/acscl_scl__oa22_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential oa22: Z = (A1 | A2) & (B1 | B2), Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__oa22_1 ( input A1, input A1_N, input A2, input A2_N, input B1, input B1_N, input B2, input B2_N, output Z, output Z_N);
  wire ok = 1'b1 & (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N) & (B2 ^ B2_N);
  wire f = (A1 | A2) & (B1 | B2);
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A1 +=> Z) = (400.758, 396.683);
    (A2 +=> Z) = (418.229, 457.044);
    (B1 +=> Z) = (520.884, 432.768);
    (B2 +=> Z) = (550.891, 499.856);
    (A1 -=> Z_N) = (396.683, 400.758);
    (A2 -=> Z_N) = (457.044, 418.229);
    (B1 -=> Z_N) = (432.768, 520.884);
    (B2 -=> Z_N) = (499.856, 550.891);
  endspecify
endmodule
`endcelldefine
