/* small gate netlist in the form that write_verilog -noattr gives, with bus ports */
module tiny(CK, A, RN, Q);
  input CK;
  wire CK;
  input [1:0] A;
  wire [1:0] A;
  input RN;
  output [1:0] Q;
  wire [1:0] Q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(_0_),
    .B(A[1]),
    .A(A[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .Q(Q[0]),
    .RESET_B(RN),
    .D(_0_),
    .CLK(CK)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .Q(Q[1]),
    .RESET_B(RN),
    .D(Q[0]),
    .CLK(CK)
  );
endmodule
