module logic_gates(CLK, RST_N, D, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] D;
  wire [1:0] D;
  output Q;
  wire Q;
  wire _0_;
  wire \held[0] ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(D[0]),

    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(CLK),
    .D(_0_),
    .Q(\held[0] ),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(\held[0] ),
    .Y(Q)
  );
endmodule
