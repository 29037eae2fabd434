// Functional model: the golden for simulation and the Verilog view.
module acscl_cmos__inv_8 (input A, output Y);
  assign Y = ~A;
endmodule
