module acscl_cmos__buf_1 (input A, output X);
  assign X = A;
endmodule
