// Reset test of the calibration logic: every output known from reset on, while CAL_EN toggles
`timescale 1ns / 1ps

module cal_fsm_reset_tb;

  // Neither the logic nor the comparator model is given a start value, so both begin unknown.
`include "harness.svh"

  localparam int TOGGLES = 400;

  int         unknown_outputs = 0;
  int         reset_failures = 0;
  int         samples = 0;
  logic       counting = 1'b0;
  int unsigned random_state = 32'd20261223;

  function automatic int unsigned random_below(input int unsigned bound);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return (random_state >> 8) % bound;
  endfunction

  // every output bit, 1 ns after each clock edge. A reset is judged only where it was asserted by
  // the edge, because one that falls in the very time step of a sample may not have reached the
  // outputs yet.
  always @(clk) begin
    logic reset_at_edge;
    logic [7:0] outputs;
    reset_at_edge = !rst_n;
    #1;
    outputs = {code, swap, done};
    if (counting) begin
      samples++;
      for (int index = 0; index < 8; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
          unknown_outputs++;
      if (reset_at_edge && !rst_n && outputs !== 8'b0) begin
        reset_failures++;
        if (reset_failures <= SHOWN)
          $display("FAIL at %0.1f ns in reset: CODE %b SWAP %b DONE %b", $realtime, code, swap,
                   done);
      end
    end
  end

  task automatic reset_for(input int cycles);
    #(1.0 + random_below(18)) rst_n = 1'b0;
    counting = 1'b1;
    repeat (cycles) begin
      #(1.0 + random_below(18)) cal_en = random_below(2);
      @(negedge clk);
    end
    #(1.0 + random_below(18)) rst_n = 1'b1;
  endtask

  initial begin
    null_hundredths = 2870;
    offset_hundredths = -350;
    trim = 6'd45;
    rst_n = 1'b1;

    // CAL_EN high ahead of the first reset, because with it low the logic loads TRIM and clears
    // its outputs by itself within three cycles, and the reset would start from known state
    cal_en = 1'b1;
    repeat (3) @(negedge clk);
    reset_for(6);

    // CAL_EN held for a random time up to 40 cycles, low or high, with a second reset now and then
    for (int toggle = 0; toggle < TOGGLES; toggle++) begin
      #(0.5 + random_below(19)) cal_en = ~cal_en;
      if (toggle % 3 == 0)
        trim = random_below(64);
      repeat (random_below(40)) @(negedge clk);
      if (toggle % 50 == 49)
        reset_for(1 + random_below(3));
    end

    repeat (4) @(negedge clk);
    $display("reset_samples = %0d", samples);
    $display("reset_failures = %0d", reset_failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
