module behavioural(ck, d, q);
  input ck;
  input d;
  output q;
  reg q;
  always @(posedge ck)
    q <= d;
endmodule
