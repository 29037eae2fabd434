// acscl_cmos__aoi22_1: functional model from acscl/cells/models/acscl_cmos__aoi22_1.v (the model the extracted simulations are checked against)
// delays: acscl_cmos__tt_025C_1v80.lib (library acscl_cmos__tt_025C_1v80), cell_rise/cell_fall at FO4 of acscl_cmos__inv_1: input slew 0.1697 ns, load 11.35 fF
`timescale 1ns / 1ps
`celldefine
module acscl_cmos__aoi22_1 (input A1, input A2, input B1, input B2, output Y);
  assign Y = ~((A1 & A2) | (B1 & B2));
  // specify: generated from the Liberty, see the header
  specify
    (A1 -=> Y) = (0.323, 0.222);
    (A2 -=> Y) = (0.334, 0.225);
    (B1 -=> Y) = (0.304, 0.179);
    (B2 -=> Y) = (0.307, 0.179);
  endspecify
endmodule
`endcelldefine
