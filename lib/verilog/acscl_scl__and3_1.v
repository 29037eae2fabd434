// acscl_scl__and3_1: functional model from acscl/cells/models/acscl_scl__and3_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential and3: Z = A & B & C, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__and3_1 ( input A, input A_N, input B, input B_N, input C, input C_N, output Z, output Z_N);
  wire ok = 1'b1 & (A ^ A_N) & (B ^ B_N) & (C ^ C_N);
  wire f = A & B & C;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (385.368, 388.512);
    (B +=> Z) = (450.972, 407.215);
    (C +=> Z) = (522.360, 438.010);
    (A -=> Z_N) = (388.512, 385.368);
    (B -=> Z_N) = (407.215, 450.972);
    (C -=> Z_N) = (438.010, 522.360);
  endspecify
endmodule
`endcelldefine
