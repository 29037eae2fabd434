// acscl_scl__oa21_1: functional model from acscl/cells/models/acscl_scl__oa21_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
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
    (A1 +=> Z) = (384.299, 387.750);
    (A2 +=> Z) = (401.105, 444.612);
    (B1 +=> Z) = (526.150, 436.534);
    (A1 -=> Z_N) = (387.750, 384.299);
    (A2 -=> Z_N) = (444.612, 401.105);
    (B1 -=> Z_N) = (436.534, 526.150);
  endspecify
endmodule
`endcelldefine
