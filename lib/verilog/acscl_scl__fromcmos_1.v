// acscl_scl__fromcmos_1: functional model from acscl/cells/models/acscl_scl__fromcmos_1.v (the model the extracted simulations are checked against)
// delays: acscl_scl__tt_025C_0v65_10nA.lib (library acscl_scl__tt_025C_0v65_10nA), cell_rise/cell_fall at FO4 of acscl_scl__buf_1: input slew 1084 ns, load 9.789 fF
`timescale 1ns / 1ps
`celldefine
// CMOS to STSCL: full-swing A in, differential Z / Z_N out.
module acscl_scl__fromcmos_1 (input A, output Z, output Z_N);
  assign Z = A;
  assign Z_N = ~A;
  // specify: generated from the Liberty, see the header
  specify
    (A +=> Z) = (619.616, 386.199);
    (A -=> Z_N) = (386.199, 619.616);
  endspecify
endmodule
`endcelldefine
