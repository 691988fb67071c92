// Self-checking testbench of the calibration logic of the pair, with unequal offsets on the paths
`timescale 1ns / 1ps

module cal_iq_tb;

`include "harness_iq.svh"

  localparam real LIMIT_NS = 400.0;

  int      failures = 0;
  int      cases = 0;
  realtime done_rose;

  always @(posedge done) done_rose = $realtime;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL null I %0.2f Q %0.2f, offset I %0.2f Q %0.2f: %s", null_i / 100.0,
               null_q / 100.0, offset_i / 100.0, offset_q / 100.0, message);
  endtask

  // Largest code that a search keeps: search 1 keeps a trial bit while DOUT is low, search 2
  // while it is high. A search that keeps nothing ends at 0.
  function automatic int search_result(input logic swapped, input int null_position,
                                       input int offset);
    for (int trial = 63; trial > 0; trial--)
      if (offset_model::decides_high(trial, swapped, null_position, offset) == swapped)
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

  // One path's record of a calibration against its own null and offset; edge k as in calibrate
  task automatic check_path(input string name, input int null_position, input int offset,
                            input logic [5:0] trim_value, input logic [107:0] code_record,
                            input logic [17:0] swap_record, input logic [17:0] dout_record,
                            output int average);
    logic [5:0] codes [1:18];
    logic       swaps [1:18];
    logic       douts [1:18];
    int         c1, c2, error;
    logic [5:0] c2_seen;
    logic       within_range;

    for (int edge_index = 1; edge_index <= 18; edge_index++) begin
      codes[edge_index] = code_record[6 * (edge_index - 1) +: 6];
      swaps[edge_index] = swap_record[edge_index - 1];
      douts[edge_index] = dout_record[edge_index - 1];
    end

    c1 = search_result(1'b0, null_position, offset);
    c2 = search_result(1'b1, null_position, offset);
    for (int edge_index = 1; edge_index <= 2; edge_index++)
      if (codes[edge_index] !== trim_value)
        fail($sformatf("%s: CODE %b at edge %0d, before the synchroniser passes CAL_EN, expected %b",
                       name, codes[edge_index], edge_index, trim_value));
    for (int step = 0; step < 6; step++) begin
      if (codes[3 + step] !== trial_code(c1, 5 - step) || swaps[3 + step] !== 1'b0)
        fail($sformatf("%s: search 1 trial %0d: CODE %b SWAP %b, expected %b SWAP 0", name, step,
                       codes[3 + step], swaps[3 + step], trial_code(c1, 5 - step)));
      if (codes[11 + step] !== trial_code(c2, 5 - step) || swaps[11 + step] !== 1'b1)
        fail($sformatf("%s: search 2 trial %0d: CODE %b SWAP %b, expected %b SWAP 1", name, step,
                       codes[11 + step], swaps[11 + step], trial_code(c2, 5 - step)));
    end
    if (codes[9] !== check_code(c1) || swaps[9] !== 1'b0)
      fail($sformatf("%s: search 1 check: CODE %0d SWAP %b, expected %0d SWAP 0", name, codes[9],
                     swaps[9], check_code(c1)));
    if (codes[17] !== check_code(c2) || swaps[17] !== 1'b1)
      fail($sformatf("%s: search 2 check: CODE %0d SWAP %b, expected %0d SWAP 1", name, codes[17],
                     swaps[17], check_code(c2)));
    if (codes[10] !== 6'(c1) || swaps[10] !== 1'b1)
      fail($sformatf("%s: c1 = %0d SWAP %b, expected %0d SWAP 1", name, codes[10], swaps[10], c1));
    c2_seen = (douts[18] || codes[17] == 6'd0) ? codes[17] : codes[17] - 6'd1;
    if (c2_seen !== 6'(c2))
      fail($sformatf("%s: c2 = %0d, expected %0d", name, c2_seen, c2));

    // average, rounded; its error is bounded only where neither search met an end of the code
    average = (c1 + c2 + 1) >> 1;
    if (codes[18] !== 6'(average))
      fail($sformatf("%s: average %0d from c1 = %0d and c2 = %0d, expected %0d", name, codes[18],
                     c1, c2, average));
    error = 100 * codes[18] - null_position;
    within_range = null_position - offset >= 0 && null_position - offset < 6400
             && null_position + offset > 0 && null_position + offset <= 6400;
    if (within_range && (error <= -100 || error > 50))
      fail($sformatf("%s: average %0d is %0.2f codes from the null, outside (-1, +0.5]", name,
                     codes[18], error / 100.0));
  endtask

  task automatic expect_codes(input logic [5:0] expected_i, input logic [5:0] expected_q,
                              input string when);
    if (code_i !== expected_i || code_q !== expected_q)
      fail($sformatf("CODE I %b Q %b %s, expected I %b Q %b", code_i, code_q, when, expected_i,
                     expected_q));
  endtask

  // One calibration of both paths. Edge k is the k-th falling clock edge after CAL_EN rises, and
  // the registers change on it: the synchroniser passes CAL_EN at edge 2, search 1 presents its
  // trials after edges 3 to 8 and its check after edge 9, c1 is held with SWAP raised after edge
  // 10, search 2 presents its trials after edges 11 to 16 and its check after edge 17, and the
  // averages and DONE follow edge 18.
  task automatic calibrate(input int null_position_i, input int offset_value_i,
                           input int null_position_q, input int offset_value_q,
                           input logic [5:0] trim_value_i, input logic [5:0] trim_value_q,
                           input real rise_phase, input real fall_phase, input int hold_edges);
    logic [107:0] code_record_i, code_record_q;
    logic [17:0]  swap_record_i, swap_record_q;
    logic [17:0]  dout_record_i, dout_record_q;
    logic [17:0]  done_record;
    realtime     enabled;
    int          average_i, average_q;

    null_i = null_position_i;
    offset_i = offset_value_i;
    null_q = null_position_q;
    offset_q = offset_value_q;
    cases++;

    // idle, CODE follows TRIM
    trim_i = trim_value_i ^ 6'b101101;
    trim_q = trim_value_q ^ 6'b010011;
    @(negedge clk);
    #1 expect_codes(trim_i, trim_q, "while CAL_EN is low");
    trim_i = trim_value_i;
    trim_q = trim_value_q;
    @(negedge clk);
    #1 expect_codes(trim_i, trim_q, "while CAL_EN is low");

    // start, away from both clock edges
    done_rose = -1.0;
    #(rise_phase - 1.0) cal_en = 1'b1;
    enabled = $realtime;

    for (int edge_index = 1; edge_index <= 18; edge_index++) begin
      @(negedge clk);
      dout_record_i[edge_index - 1] = dout_i;
      dout_record_q[edge_index - 1] = dout_q;
      #1;
      code_record_i[6 * (edge_index - 1) +: 6] = code_i;
      code_record_q[6 * (edge_index - 1) +: 6] = code_q;
      swap_record_i[edge_index - 1] = swap_i;
      swap_record_q[edge_index - 1] = swap_q;
      done_record[edge_index - 1] = done;
      if (edge_index == 5) begin
        trim_i = ~trim_value_i;
        trim_q = ~trim_value_q;
      end
    end

    check_path("I", null_position_i, offset_value_i, trim_value_i, code_record_i, swap_record_i,
               dout_record_i, average_i);
    check_path("Q", null_position_q, offset_value_q, trim_value_q, code_record_q, swap_record_q,
               dout_record_q, average_q);

    // DONE, when both paths are done
    for (int edge_index = 1; edge_index <= 17; edge_index++)
      if (done_record[edge_index - 1] !== 1'b0)
        fail($sformatf("DONE is %b at edge %0d", done_record[edge_index - 1], edge_index));
    if (done_record[17] !== 1'b1)
      fail("DONE is not high after edge 18");
    else if (done_rose - enabled > 19 * PERIOD_NS || done_rose - enabled >= LIMIT_NS)
      fail($sformatf("DONE rose %0.1f ns after CAL_EN", done_rose - enabled));

    // held until CAL_EN falls, and through the synchroniser after it
    for (int edge_index = 1; edge_index <= hold_edges; edge_index++) begin
      @(negedge clk);
      #1 expect_codes(6'(average_i), 6'(average_q), "while CAL_EN is still high after DONE");
      if (done !== 1'b1)
        fail("DONE fell while CAL_EN is high");
    end
    #(fall_phase - 1.0) cal_en = 1'b0;
    for (int edge_index = 1; edge_index <= 4; edge_index++) begin
      @(negedge clk);
      #1;
      if (edge_index <= 2) begin
        expect_codes(6'(average_i), 6'(average_q),
                     $sformatf("at edge %0d after CAL_EN fell", edge_index));
        if (done !== 1'b1)
          fail($sformatf("DONE is %b at edge %0d after CAL_EN fell", done, edge_index));
      end else begin
        expect_codes(trim_i, trim_q, $sformatf("at edge %0d after CAL_EN fell", edge_index));
        if (done !== 1'b0)
          fail($sformatf("DONE is %b at edge %0d after CAL_EN fell", done, edge_index));
      end
    end
  endtask

  // One calibration with the paths coupled. The searches' trials depend on both paths at once,
  // so only the end is judged: each final code within (-1.1, +0.6] codes of its null with the
  // other path at its final code. Without the checks an early decision can leave it two off.
  task automatic calibrate_coupled(input int null_position_i, input int null_position_q,
                                   input int offset_value_i, input int offset_value_q,
                                   input int coupling_value_i, input int coupling_value_q);
    int final_i, final_q, error_i, error_q;

    null_i = null_position_i;
    null_q = null_position_q;
    offset_i = offset_value_i;
    offset_q = offset_value_q;
    coupling_i = coupling_value_i;
    coupling_q = coupling_value_q;
    cases++;
    @(negedge clk);
    #(5.0) cal_en = 1'b1;
    repeat (19) @(negedge clk);
    #1;
    if (done !== 1'b1)
      fail("DONE is not high 19 edges after CAL_EN with the paths coupled");
    final_i = code_i;
    final_q = code_q;
    error_i = 100 * final_i - (null_i + coupling_i * (final_q - 32));
    error_q = 100 * final_q - (null_q + coupling_q * (final_i - 32));
    if (error_i <= -110 || error_i > 60 || error_q <= -110 || error_q > 60)
      fail($sformatf("coupling I %0d Q %0d: codes I %0d Q %0d are %0.2f and %0.2f codes from their nulls",
                     coupling_i, coupling_q, final_i, final_q, error_i / 100.0, error_q / 100.0));
    #(4.0) cal_en = 1'b0;
    repeat (4) @(negedge clk);
    coupling_i = 0;
    coupling_q = 0;
  endtask

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  // CAL_EN edges between 0.5 ns after a falling clock edge and 0.5 ns before the next
  real phases [6] = '{1.5, 5.0, 9.5, 10.5, 14.0, 19.5};
  int  offsets [8] = '{-2000, -730, -160, 0, 45, 220, 1370, 2000};

  initial begin
    rst_n = 1'b0;
    cal_en = 1'b0;
    trim_i = 6'd0;
    trim_q = 6'd0;
    null_i = 0;
    null_q = 0;
    offset_i = 0;
    offset_q = 0;
    #25 rst_n = 1'b1;

    // I's null over the whole code range and past both ends in quarter codes, Q's the other way
    // round, so each path's null lies above the other's in half the cases
    for (int null_position = -100; null_position <= 6500; null_position += 25)
      foreach (offsets[index])
        calibrate(null_position, offsets[index], 6437 - null_position, offsets[(index + 3) % 8],
                  6'((cases * 23 + 5) % 64), 6'((cases * 41 + 17) % 64), phases[cases % 6],
                  phases[(cases + 3) % 6], 1 + cases % 4);

    // I's null across code 31 and Q's across code 42 in opposite directions, in 0.05-code steps,
    // offsets of +-20 codes in 0.2-code steps, Q's of the other sign
    for (int null_position = 3100; null_position <= 3200; null_position += 5)
      for (int offset = -2000; offset <= 2000; offset += 20)
        calibrate(null_position, offset, 7400 - null_position, 40 - offset,
                  6'((cases * 23 + 5) % 64), 6'((cases * 41 + 17) % 64), phases[cases % 6],
                  phases[(cases + 3) % 6], 1 + cases % 4);

    // coupled paths, 0.05 code a code each way with opposite signs, as the cores' LO phases give,
    // nulls in quarter codes and comparator offsets of up to 13.7 codes, each search kept two
    // codes inside the range
    for (int null_position = 300; null_position <= 6100; null_position += 25)
      foreach (offsets[index]) begin
        int other_null, other_offset, reach;
        other_null = 6400 - null_position + 17;
        other_offset = offsets[(index + 3) % 8] / 2;
        reach = 200 + 3 * 32;
        if (null_position - magnitude(offsets[index]) >= reach
            && null_position + magnitude(offsets[index]) <= 6300 - reach
            && other_null - magnitude(other_offset) >= reach
            && other_null + magnitude(other_offset) <= 6300 - reach)
          calibrate_coupled(null_position, other_null, offsets[index], other_offset, 5, -5);
      end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
