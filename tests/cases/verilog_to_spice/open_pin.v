module open_pin(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(), .Y(y));
endmodule
