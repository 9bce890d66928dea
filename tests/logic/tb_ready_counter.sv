`timescale 1ns / 1ps

module tb_ready_counter;

  logic ck = 1'b0;
  logic en;
  wire ready;

  integer seed = 1;
  integer steps = 4000;
  integer failures = 0;
  integer checks = 0;
  integer ready_rises = 0;
  integer edges;
  logic expected;

  ready_counter dut (.ck(ck), .en(en), .ready(ready));

  // reference model
  always @(posedge ck or negedge en) begin
    if (!en) edges = 0;
    else if (edges < 8) edges = edges + 1;
  end

  always @* expected = en && edges >= 8;

  always @(posedge ready) ready_rises = ready_rises + 1;

  task automatic check(input string where);
    checks = checks + 1;
    if (ready !== expected) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("%t %s: ready = %b, expected %b after %0d edges", $time, where, ready, expected, edges);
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
      case ({$random(seed)} % 16)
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
        default: ck = !ck;
      endcase
      #5 check("after a step");
      wait_random(20);
      check("before the next step");
    end

    if (ready_rises < 20) begin
      $display("only %0d rises of ready, the sequence is too short", ready_rises);
      failures = failures + 1;
    end
    $display("checks = %0d", checks);
    $display("ready_rises = %0d", ready_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
