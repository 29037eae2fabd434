module acscl_cmos__and2_1 (input A, input B, output X);
  assign X = A & B;
endmodule
