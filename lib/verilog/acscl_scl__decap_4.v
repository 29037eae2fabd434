// acscl_scl__decap_4: decap cell, no logic: a module without a body
// delays: no timing
`timescale 1ns / 1ps
`celldefine
module acscl_scl__decap_4 ();
endmodule
`endcelldefine
