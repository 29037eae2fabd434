// acscl_cmos__oai22_1: functional model from acscl/cells/models/acscl_cmos__oai22_1.v (the model the extracted simulations are checked against)
// delays: acscl_cmos__tt_025C_1v80.lib (library acscl_cmos__tt_025C_1v80), cell_rise/cell_fall at FO4 of acscl_cmos__inv_1: input slew 0.1697 ns, load 11.35 fF
`timescale 1ns / 1ps
`celldefine
module acscl_cmos__oai22_1 (input A1, input A2, input B1, input B2, output Y);
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: generated from the Liberty, see the header
  specify
    (A1 -=> Y) = (0.290, 0.216);
    (A2 -=> Y) = (0.276, 0.202);
    (B1 -=> Y) = (0.324, 0.225);
    (B2 -=> Y) = (0.311, 0.211);
  endspecify
endmodule
`endcelldefine
