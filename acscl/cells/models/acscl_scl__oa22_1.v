// Differential oa22: Z = (A1 | A2) & (B1 | B2), Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__oa22_1 ( input A1, input A1_N, input A2, input A2_N, input B1, input B1_N, input B2, input B2_N, output Z, output Z_N);
  wire ok = 1'b1 & (A1 ^ A1_N) & (A2 ^ A2_N) & (B1 ^ B1_N) & (B2 ^ B2_N);
  wire f = (A1 | A2) & (B1 | B2);
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
endmodule
