`timescale 1ns / 1ps

module tb_ready_counter_reset;

  logic ck = 1'bx;
  logic en = 1'bx;
  logic fast = 1'bx;
  wire ready;
  wire slot;

  integer unknowns = 0;
  integer samples = 0;

  ready_counter dut (.ck(ck), .en(en), .fast(fast), .ready(ready), .slot(slot));

  task automatic sample(input string where);
    samples = samples + 1;
    if ($isunknown(ready) || $isunknown(slot)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10) $display("%t %s: ready = %b, slot = %b", $time, where, ready, slot);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // flops power up unknown and en low is the only clear; the range is set while en is low
    #10 en = 1'b0;
    fast = 1'b1;
    #5 sample("en low, ck unknown");
    #10 ck = 1'b0;
    #5 sample("en low, ck low");
    repeat (4) begin
      #5 ck = 1'b1;
      #5 sample("ck toggling while en is low");
      #5 ck = 1'b0;
      #5 sample("ck toggling while en is low");
    end

    // the fast range first, past two refresh periods, then the slow one
    repeat (2) begin
      #10 en = 1'b1;
      repeat (70) begin
        #5 sample("en high, ck low");
        #10 ck = 1'b1;
        #5 sample("en high, ck high");
        #10 ck = 1'b0;
      end
      #10 en = 1'b0;
      #5 sample("en low again");
      fast = !fast;
      #5 sample("range changed");
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
