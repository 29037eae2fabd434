// acscl_scl__bias_1: bias cell, no logic: a module without a body
// delays: no timing
`timescale 1ns / 1ps
`celldefine
module acscl_scl__bias_1 (input VREF);
endmodule
`endcelldefine
