// acscl_scl__mux2_1: functional model from acscl/cells/models/acscl_scl__mux2_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// Differential mux2: Z = S ? A1 : A0, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__mux2_1 ( input A0, input A0_N, input A1, input A1_N, input S, input S_N, output Z, output Z_N);
  wire ok = 1'b1 & (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N);
  wire f = S ? A1 : A0;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
  // specify: generated from the Liberty, see the header
  specify
    (A0 +=> Z) = (408.145, 409.213);
    (A1 +=> Z) = (408.455, 408.054);
    (S => Z) = (484.622, 487.433);
    (A0 -=> Z_N) = (409.213, 408.145);
    (A1 -=> Z_N) = (408.054, 408.455);
    (S => Z_N) = (487.433, 484.622);
  endspecify
endmodule
`endcelldefine
