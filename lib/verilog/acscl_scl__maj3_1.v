// acscl_scl__maj3_1: functional model from acscl/cells/models/acscl_scl__maj3_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential maj3: Z = (A & B) | (A & C) | (B & C), Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__maj3_1 ( input A, input A_N, input B, input B_N, input C, input C_N, output Z, output Z_N);
  wire ok = 1'b1 & (A ^ A_N) & (B ^ B_N) & (C ^ C_N);
  wire f = (A & B) | (A & C) | (B & C);
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (615.323, 592.911);
    (B +=> Z) = (511.873, 473.691);
    (C +=> Z) = (403.983, 401.989);
    (A -=> Z_N) = (592.911, 615.323);
    (B -=> Z_N) = (473.691, 511.873);
    (C -=> Z_N) = (401.989, 403.983);
  endspecify
endmodule
`endcelldefine
