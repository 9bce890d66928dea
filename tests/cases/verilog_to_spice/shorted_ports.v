module shorted_ports(a, y, z);
  input a;
  output y;
  output z;
  assign z = y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
