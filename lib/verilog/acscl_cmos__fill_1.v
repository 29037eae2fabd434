// acscl_cmos__fill_1: fill cell, no logic: a module without a body
// delays: no timing
`timescale 1ns / 1ps
`celldefine
module acscl_cmos__fill_1 ();
endmodule
`endcelldefine
