// Differential maj3: Z = (A & B) | (A & C) | (B & C), Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__maj3_1 ( input A, input A_N, input B, input B_N, input C, input C_N, output Z, output Z_N);
  wire ok = 1'b1 & (A ^ A_N) & (B ^ B_N) & (C ^ C_N);
  wire f = (A & B) | (A & C) | (B & C);
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
endmodule
