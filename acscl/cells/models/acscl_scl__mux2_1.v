// Differential mux2: Z = S ? A1 : A0, Z_N its complement; an input pair that is not complementary gives x.
module acscl_scl__mux2_1 ( input A0, input A0_N, input A1, input A1_N, input S, input S_N, output Z, output Z_N);
  wire ok = 1'b1 & (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N);
  wire f = S ? A1 : A0;
  assign Z   = ok ? f  : 1'bx;
  assign Z_N = ok ? ~f : 1'bx;
endmodule
