// acscl_scl__tap_1: tap cell, no logic: a module without a body
// delays: no timing
`timescale 1ns / 1ps
`celldefine
module acscl_scl__tap_1 ();
endmodule
`endcelldefine
