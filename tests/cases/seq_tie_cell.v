module tiny(A, Y);
  input A;
  output Y;
  wire one;
  sky130_fd_sc_hd__conb_1 _0_ (.HI(one));
  sky130_fd_sc_hd__nand2_1 _1_ (.A(A), .B(one), .Y(Y));
endmodule
