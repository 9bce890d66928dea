module toggle(ck, en, q);
  input ck;
  wire ck;
  input en;
  wire en;
  output q;
  wire q;
  wire _0_;
  wire [1:0] state; /* bit 1 is left unused */
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(state[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(ck),
    .D(_0_),
    .Q(state[0]),
    .RESET_B(en)
  );
  // q is low while the toggle flop is set
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(state[0]),
    .B(en),
    .Y(q)
  );
endmodule
