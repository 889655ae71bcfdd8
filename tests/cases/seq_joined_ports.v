module tiny(A, Y, Z);
  input A;
  output Y;
  output Z;
  sky130_fd_sc_hd__inv_1 _0_ (.A(A), .Y(Y));
  assign Z = Y;
endmodule
