module acscl_cmos__nor2_4 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
