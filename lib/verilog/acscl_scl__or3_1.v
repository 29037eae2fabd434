// acscl_scl__or3_1: functional model from acscl/cells/models/acscl_scl__or3_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential or3: Z = A | B | C, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__or3_1 ( input A, input A_N, input B, input B_N, input C, input C_N, output Z, output Z_N);
  wire ok = 1'b1 & (A ^ A_N) & (B ^ B_N) & (C ^ C_N);
  wire f = A | B | C;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (389.790, 390.200);
    (B +=> Z) = (412.064, 445.482);
    (C +=> Z) = (441.468, 500.390);
    (A -=> Z_N) = (390.200, 389.790);
    (B -=> Z_N) = (445.482, 412.064);
    (C -=> Z_N) = (500.390, 441.468);
  endspecify
endmodule
`endcelldefine
