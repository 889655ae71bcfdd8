/* small gate netlist in the form that write_verilog -noattr gives */
module tiny(CK, A, B, RN, Q, S);
  input CK;
  wire CK;
  input A;
  input B;
  input RN;
  output Q;
  wire Q;
  output S;
  wire [1:0] bits;
  wire \mid[0] ;
  wire _0_;
  wire carry;
  sky130_fd_sc_hd__a2bb2o_1 _1_ (
    .X(_0_),
    .B2(bits[1]),
    .B1(bits[0]),
    .A2_N(B),
    .A1_N(A)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .Q(\mid[0] ),
    .RESET_B(RN),
    .D(_0_),
    .CLK(CK)
  );
  sky130_fd_sc_hd__ha_1 _3_ (.SUM(bits[0]), .COUT(carry), .B(A), .A(\mid[0] ));
  sky130_fd_sc_hd__inv_1 _4_ (.Y(bits[1]), .A(S));
  assign Q = \mid[0] ;
  assign S = _0_;
endmodule
