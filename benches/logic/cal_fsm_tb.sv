// Self-checking testbench of the calibration logic around a model of the offset path
`timescale 1ns / 1ps

module cal_fsm_tb;

`include "harness.svh"

  localparam real LIMIT_NS = 400.0;

  int      failures = 0;
  int      cases = 0;
  realtime done_rose;

  always @(posedge done) done_rose = $realtime;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL null %0.2f offset %0.2f: %s", null_hundredths / 100.0,
               offset_hundredths / 100.0, message);
  endtask

  // Largest code that a search keeps: search 1 keeps a trial bit while DOUT is low, search 2
  // while it is high. A search that keeps nothing ends at 0.
  function automatic int search_result(input logic swapped);
    for (int trial = 63; trial > 0; trial--)
      if (offset_model::decides_high(trial, swapped, null_hundredths, offset_hundredths) == swapped)
        return trial;
    return 0;
  endfunction

  // Code of the check after a search that ends at result: the untested side of the result
  function automatic logic [5:0] check_code(input int result);
    return (result % 2 == 1 && result != 63) ? 6'(result + 1) : 6'(result);
  endfunction

  // Trial code of a binary search that ends at result, when bit is on trial
  function automatic logic [5:0] trial_code(input int result, input int bit_position);
    return (6'(result) & ~((6'd2 << bit_position) - 6'd1)) | (6'd1 << bit_position);
  endfunction

  task automatic expect_code(input logic [5:0] expected, input string when);
    if (code !== expected)
      fail($sformatf("CODE %b %s, expected %b", code, when, expected));
  endtask

  // One calibration. Edge k is the k-th falling clock edge after CAL_EN rises, and the FSM's own
  // registers change on it. Its schedule: the synchroniser passes CAL_EN at edge 2, search 1
  // presents its trials after edges 3 to 8 and its check after edge 9, c1 is held with SWAP raised
  // after edge 10, search 2 presents its trials after edges 11 to 16 and its check after edge 17,
  // and the average and DONE follow edge 18.
  task automatic calibrate(input int null_position, input int offset, input logic [5:0] trim_value,
                           input real rise_phase, input real fall_phase, input int hold_edges);
    logic [5:0] codes [1:18];
    logic       swaps [1:18];
    logic       dones [1:18];
    logic       douts [1:18];
    realtime    enabled;
    int         c1, c2, average, error;
    logic [5:0] c2_seen;
    logic       within_range;

    null_hundredths = null_position;
    offset_hundredths = offset;
    cases++;

    // idle, CODE follows TRIM
    trim = trim_value ^ 6'b101101;
    @(negedge clk);
    #1 expect_code(trim, "while CAL_EN is low");
    trim = trim_value;
    @(negedge clk);
    #1 expect_code(trim, "while CAL_EN is low");

    // start, away from both clock edges
    done_rose = -1.0;
    #(rise_phase - 1.0) cal_en = 1'b1;
    enabled = $realtime;

    for (int edge_index = 1; edge_index <= 18; edge_index++) begin
      @(negedge clk);
      douts[edge_index] = dout;
      #1;
      codes[edge_index] = code;
      swaps[edge_index] = swap;
      dones[edge_index] = done;
      if (edge_index == 5)
        trim = ~trim_value;
    end

    // searches
    c1 = search_result(1'b0);
    c2 = search_result(1'b1);
    for (int edge_index = 1; edge_index <= 2; edge_index++)
      if (codes[edge_index] !== trim_value)
        fail($sformatf("CODE %b at edge %0d, before the synchroniser passes CAL_EN, expected %b",
                       codes[edge_index], edge_index, trim_value));
    for (int step = 0; step < 6; step++) begin
      if (codes[3 + step] !== trial_code(c1, 5 - step) || swaps[3 + step] !== 1'b0)
        fail($sformatf("search 1 trial %0d: CODE %b SWAP %b, expected %b SWAP 0", step,
                       codes[3 + step], swaps[3 + step], trial_code(c1, 5 - step)));
      if (codes[11 + step] !== trial_code(c2, 5 - step) || swaps[11 + step] !== 1'b1)
        fail($sformatf("search 2 trial %0d: CODE %b SWAP %b, expected %b SWAP 1", step,
                       codes[11 + step], swaps[11 + step], trial_code(c2, 5 - step)));
    end
    if (codes[9] !== check_code(c1) || swaps[9] !== 1'b0)
      fail($sformatf("search 1 check: CODE %0d SWAP %b, expected %0d SWAP 0", codes[9], swaps[9],
                     check_code(c1)));
    if (codes[17] !== check_code(c2) || swaps[17] !== 1'b1)
      fail($sformatf("search 2 check: CODE %0d SWAP %b, expected %0d SWAP 1", codes[17], swaps[17],
                     check_code(c2)));
    if (codes[10] !== 6'(c1) || swaps[10] !== 1'b1)
      fail($sformatf("c1 = %0d SWAP %b, expected %0d SWAP 1", codes[10], swaps[10], c1));
    c2_seen = (douts[18] || codes[17] == 6'd0) ? codes[17] : codes[17] - 6'd1;
    if (c2_seen !== 6'(c2))
      fail($sformatf("c2 = %0d, expected %0d", c2_seen, c2));

    // average, rounded; its error is bounded only where neither search met an end of the code
    average = (c1 + c2 + 1) >> 1;
    if (codes[18] !== 6'(average))
      fail($sformatf("average %0d from c1 = %0d and c2 = %0d, expected %0d", codes[18], c1, c2,
                     average));
    error = 100 * codes[18] - null_position;
    within_range = null_position - offset >= 0 && null_position - offset < 6400
             && null_position + offset > 0 && null_position + offset <= 6400;
    if (within_range && (error <= -100 || error > 50))
      fail($sformatf("average %0d is %0.2f codes from the null, outside (-1, +0.5]", codes[18],
                     error / 100.0));

    // DONE
    for (int edge_index = 1; edge_index <= 17; edge_index++)
      if (dones[edge_index] !== 1'b0)
        fail($sformatf("DONE is %b at edge %0d", dones[edge_index], edge_index));
    if (dones[18] !== 1'b1)
      fail("DONE is not high after edge 18");
    else if (done_rose - enabled > 19 * PERIOD_NS || done_rose - enabled >= LIMIT_NS)
      fail($sformatf("DONE rose %0.1f ns after CAL_EN", done_rose - enabled));

    // held until CAL_EN falls, and through the synchroniser after it
    for (int edge_index = 1; edge_index <= hold_edges; edge_index++) begin
      @(negedge clk);
      #1 expect_code(6'(average), "while CAL_EN is still high after DONE");
      if (done !== 1'b1)
        fail("DONE fell while CAL_EN is high");
    end
    #(fall_phase - 1.0) cal_en = 1'b0;
    for (int edge_index = 1; edge_index <= 4; edge_index++) begin
      @(negedge clk);
      #1;
      if (edge_index <= 2) begin
        expect_code(6'(average), $sformatf("at edge %0d after CAL_EN fell", edge_index));
        if (done !== 1'b1)
          fail($sformatf("DONE is %b at edge %0d after CAL_EN fell", done, edge_index));
      end else begin
        expect_code(trim, $sformatf("at edge %0d after CAL_EN fell", edge_index));
        if (done !== 1'b0)
          fail($sformatf("DONE is %b at edge %0d after CAL_EN fell", done, edge_index));
      end
    end
  endtask

  // CAL_EN edges between 0.5 ns after a falling clock edge and 0.5 ns before the next
  real phases [6] = '{1.5, 5.0, 9.5, 10.5, 14.0, 19.5};
  int  offsets [8] = '{-2000, -730, -160, 0, 45, 220, 1370, 2000};

  initial begin
    rst_n = 1'b0;
    cal_en = 1'b0;
    trim = 6'd0;
    null_hundredths = 0;
    offset_hundredths = 0;
    #25 rst_n = 1'b1;

    // null over the whole code range and past both ends, in quarter codes
    for (int null_position = -100; null_position <= 6500; null_position += 25)
      foreach (offsets[index])
        calibrate(null_position, offsets[index], 6'((cases * 23 + 5) % 64), phases[cases % 6],
                  phases[(cases + 3) % 6], 1 + cases % 4);

    // null across one code in 0.05-code steps, offsets of +-20 codes in 0.2-code steps
    for (int null_position = 3100; null_position <= 3200; null_position += 5)
      for (int offset = -2000; offset <= 2000; offset += 20)
        calibrate(null_position, offset, 6'((cases * 23 + 5) % 64), phases[cases % 6],
                  phases[(cases + 3) % 6], 1 + cases % 4);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
