// acscl_scl__spacer_1: spacer cell, no logic: a module without a body
// delays: no timing
`timescale 1ns / 1ps
`celldefine
module acscl_scl__spacer_1 ();
endmodule
`endcelldefine
