// string.Template (tests/test_06_views.py): every clean logic cell once, then two STSCL buffers
// that abut; the test fills in the cells' wires and instances and the buffer's name.
module top ();
${wires}  wire x;
  wire xn;
  wire y;
  wire yn;
  wire z;
  wire zn;
${insts}
  ${buf} b0 (.A(x), .A_N(xn), .Z(y), .Z_N(yn));
  ${buf} b1 (.A(y), .A_N(yn), .Z(z), .Z_N(zn));
endmodule
