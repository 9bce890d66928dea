module ready_counter (
    input  logic ck,
    input  logic en,
    output logic ready
);

  logic [2:0] count;

  // the count holds once ready is set, so only the clock pins toggle after that
  always_ff @(posedge ck or negedge en) begin
    if (!en) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 3'd1;
      ready <= &count;
    end
  end

endmodule
