module constant(y);
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(1'b0), .Y(y));
endmodule
