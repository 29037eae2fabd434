module acscl_cmos__nand3_1 (input A, input B, input C, output Y);
  assign Y = ~(A & B & C);
endmodule
