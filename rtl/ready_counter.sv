module ready_counter (
    input  logic ck,
    input  logic en,
    input  logic fast,
    output logic ready,
    output logic slot
);

  logic [4:0] count;
  logic refresh_flag;

  // in the slow range the count holds once ready is set, so only the clock pins toggle after that;
  // in the fast range it runs on modulo 32 to pace the divider's refresh
  always_ff @(posedge ck or negedge en) begin
    if (!en) begin
      count <= '0;
      ready <= 1'b0;
    end else begin
      if (fast || !ready) count <= count + 5'd1;
      if (count == 5'd7) ready <= 1'b1;
    end
  end

  // the flag is taken on the falling edge, so it is steady from the ck rise until the crossing,
  // where the divider refreshes. count 1 flags the second period, so the stack that en connects is
  // replaced by a refreshed one within the start-up, and every 32nd period after it
  always_ff @(negedge ck or negedge en) begin
    if (!en) refresh_flag <= 1'b0;
    else refresh_flag <= fast && count == 5'd1;
  end

  // fast changes only while en is low, so the gate adds no glitch while the oscillator runs
  assign slot = refresh_flag || !fast;

endmodule
