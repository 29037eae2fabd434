// acscl_cmos__inv_8: functional model from acscl/cells/models/acscl_cmos__inv_8.v (the model the extracted simulations are checked against)
// delays: acscl_cmos__tt_025C_1v80.lib (library acscl_cmos__tt_025C_1v80), cell_rise/cell_fall at FO4 of acscl_cmos__inv_1: input slew 0.1697 ns, load 11.35 fF
`timescale 1ns / 1ps
`celldefine
// Functional model: the golden for simulation and the Verilog view.
module acscl_cmos__inv_8 (input A, output Y);
  assign Y = ~A;
  // specify: generated from the Liberty, see the header
  specify
    (A -=> Y) = (0.088, 0.048);
  endspecify
endmodule
`endcelldefine
