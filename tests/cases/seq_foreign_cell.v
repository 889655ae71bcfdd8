module tiny(A, Y);
  input A;
  output Y;
  inv_1 _0_ (.A(A), .Y(Y));
endmodule
