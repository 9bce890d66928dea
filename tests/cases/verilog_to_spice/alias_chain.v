module alias_chain (input wire a, input wire b, output wire y, output wire [1:0] z);
  wire \mid.net ;
  wire [1:0] pair;
  wire copy;
  wire \spare.out ;
  assign copy = \mid.net ;
  assign y = copy;
  assign z = pair;
  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(\mid.net ));
  sky130_fd_sc_hd__inv_1 g2 (.A(copy), .Y(pair[0]));
  sky130_fd_sc_hd__inv_1 g3 (.A(y), .Y(pair[1]));
  sky130_fd_sc_hd__inv_1 g4 (.A(z[1]), .Y(\spare.out ));
endmodule
