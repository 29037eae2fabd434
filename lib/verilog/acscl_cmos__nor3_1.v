// acscl_cmos__nor3_1: functional model from acscl/cells/models/acscl_cmos__nor3_1.v (the model the extracted simulations are checked against)
// delays: acscl_cmos__tt_025C_1v80.lib (library acscl_cmos__tt_025C_1v80), cell_rise/cell_fall at FO4 of acscl_cmos__inv_1: input slew 0.1697 ns, load 11.35 fF
`timescale 1ns / 1ps
`celldefine
module acscl_cmos__nor3_1 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
  // specify: generated from the Liberty, see the header
  specify
    (A -=> Y) = (0.438, 0.112);
    (B -=> Y) = (0.427, 0.108);
    (C -=> Y) = (0.393, 0.102);
  endspecify
endmodule
`endcelldefine
