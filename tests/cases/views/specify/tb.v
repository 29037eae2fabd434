`timescale 1ns / 1ps
module tb; reg A, B; wire Y; acscl_cmos__nand2_1 d(.A(A), .B(B), .Y(Y));
initial begin A = 0; B = 1; #5 A = 1; #5 A = 0; #5 $finish; end
always @(Y) $display("T %0.3f %b", $realtime, Y);
endmodule
