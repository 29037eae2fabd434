// acscl_scl__ao22_1: functional model from acscl/cells/models/acscl_scl__ao22_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential ao22: Z = (A1 & A2) | (B1 & B2), Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__ao22_1 ( input A1, input A1_N, input A2, input A2_N, input B1, input B1_N, input B2, input B2_N, output Z, output Z_N);
  wire ok = 1'b1 & (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N) & (B2 ^ B2_N);
  wire f = (A1 & A2) | (B1 & B2);
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A1 +=> Z) = (394.165, 397.705);
    (A2 +=> Z) = (462.462, 412.947);
    (B1 +=> Z) = (426.431, 506.919);
    (B2 +=> Z) = (497.992, 536.672);
    (A1 -=> Z_N) = (397.705, 394.165);
    (A2 -=> Z_N) = (412.947, 462.462);
    (B1 -=> Z_N) = (506.919, 426.431);
    (B2 -=> Z_N) = (536.672, 497.992);
  endspecify
endmodule
`endcelldefine
