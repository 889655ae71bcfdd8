module tiny(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 _0_ (.A(A), .B(1'h1), .Y(Y));
endmodule
