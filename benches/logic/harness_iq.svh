// Calibration logic of the pair and the two offset paths on the 50 MHz clock, included in each
// testbench of cal_iq

  localparam real PERIOD_NS = 20.0;
  localparam int SHOWN = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_en;
  logic [5:0] trim_i, trim_q;
  logic [5:0] code_i, code_q;
  logic       swap_i, swap_q;
  logic       done;
  logic       dout_i, dout_q;
  int         null_i, null_q;
  int         offset_i, offset_q;

  // Each path's null moves by coupling hundredths of a code for each code of the other path away
  // from 32, as the two cores couple through the LNA's drain
  int         coupling_i = 0, coupling_q = 0;
  int         null_i_now, null_q_now;

  assign null_i_now = null_i + coupling_i * (int'(code_q) - 32);
  assign null_q_now = null_q + coupling_q * (int'(code_i) - 32);

  cal_iq dut (
    .pins_in({clk, rst_n, cal_en, trim_i, trim_q, dout_i, dout_q}),
    .pins_out({code_i, swap_i, code_q, swap_q, done})
  );

  offset_path path_i (
    .clk, .code(code_i), .swap(swap_i), .null_hundredths(null_i_now), .offset_hundredths(offset_i),
    .dout(dout_i)
  );

  offset_path path_q (
    .clk, .code(code_q), .swap(swap_q), .null_hundredths(null_q_now), .offset_hundredths(offset_q),
    .dout(dout_q)
  );

  always #(PERIOD_NS / 2) clk = ~clk;
