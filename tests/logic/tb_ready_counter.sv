`timescale 1ns / 1ps

module tb_ready_counter;

  logic ck = 1'b0;
  logic en;
  logic fast = 1'b0;
  wire ready;
  wire slot;

  integer seed = 1;
  integer steps = 20000;
  integer failures = 0;
  integer checks = 0;
  integer ready_rises = 0;
  integer refreshes = 0;
  integer edges;
  integer rises;
  logic flagged;
  logic expected_ready;
  logic expected_slot;
  realtime last_fall = 0;

  ready_counter dut (.ck(ck), .en(en), .fast(fast), .ready(ready), .slot(slot));

  // reference model
  always @(posedge ck or negedge en) begin
    if (!en) begin
      edges = 0;
      rises = 0;
    end else begin
      if (edges < 8) edges = edges + 1;
      rises = rises + 1;
    end
  end

  // a refresh period follows the first rising edge after en rises and every 32nd edge after it,
  // from one falling edge to the next
  always @(negedge ck or negedge en) begin
    if (!en) flagged = 1'b0;
    else flagged = fast && rises % 32 == 1;
  end

  always @* begin
    expected_ready = en && edges >= 8;
    expected_slot = !fast || (en && flagged);
  end

  always @(posedge ready) ready_rises = ready_rises + 1;
  always @(posedge slot) if (en && fast) refreshes = refreshes + 1;
  always @(negedge ck) last_fall = $realtime;

  // while enabled slot may move only just after a falling edge; the gates take 2 ns
  always @(slot) begin
    if (en === 1'b1 && $realtime - last_fall > 3) begin
      failures = failures + 1;
      if (failures <= 10) $display("%t slot moved to %b away from a falling ck edge", $realtime, slot);
    end
  end

  task automatic check(input string where);
    checks = checks + 1;
    if (ready !== expected_ready || slot !== expected_slot) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%t %s: ready = %b, slot = %b, expected %b and %b after %0d rising edges, fast = %b",
                 $realtime, where, ready, slot, expected_ready, expected_slot, rises, fast);
    end
  endtask

  task automatic wait_random(input integer longest);
    #(1 + {$random(seed)} % longest);
  endtask

  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);
    if ($value$plusargs("steps=%d", steps)) $display("steps = %0d", steps);
    $timeformat(-9, 0, " ns", 0);

    // a falling edge from unknown clears the flops at power-up
    en = 1'b0;
    #5 check("start");
    repeat (steps) begin
      // enables are long enough on average to hold one refresh period of the fast range
      case ({$random(seed)} % 64)
        // en rises only while ck is low, as in the oscillator
        0: if (!en) begin
          if (ck) begin
            ck = 1'b0;
            wait_random(20);
          end
          en = 1'b1;
        end
        // en falls at any phase of ck
        1: en = 1'b0;
        // the range changes only while en is low
        2: if (!en) fast = $random(seed);
        default: ck = !ck;
      endcase
      #5 check("after a step");
      wait_random(20);
      check("before the next step");
    end

    if (ready_rises < 20 || refreshes < 20) begin
      $display("only %0d rises of ready and %0d refresh periods, the sequence is too short", ready_rises, refreshes);
      failures = failures + 1;
    end
    $display("checks = %0d", checks);
    $display("ready_rises = %0d", ready_rises);
    $display("refresh_periods = %0d", refreshes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
