module unused_port(a, y, spare);
  input a;
  output y;
  output spare;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
