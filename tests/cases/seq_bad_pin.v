module tiny(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 _0_ (.A(A), .Z(Y));
endmodule
