module acscl_cmos__nor3_1 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
endmodule
