// Start-up offset calibration of the I and Q baseband paths.
// Two cal_fsm searches, one a path, run in lockstep on one clock and one synchronised cal_en, so
// each path sees the same trial schedule as a lone cal_fsm and the pair takes no longer. DONE
// rises when both paths hold their averaged codes. The ports are one vector each way, because the
// co-simulator's Verilator route reorders separate ports.
`timescale 1ns / 1ps

module cal_iq (
  input  logic [16:0] pins_in,
  output logic [14:0] pins_out
);

  logic       clk, rst_n, cal_en;
  logic [5:0] trim_i, trim_q;
  logic       cmp_i, cmp_q;
  logic [5:0] code_i, code_q;
  logic       swap_i, swap_q;
  logic       done_i, done_q;

  assign {clk, rst_n, cal_en, trim_i, trim_q, cmp_i, cmp_q} = pins_in;
  assign pins_out = {code_i, swap_i, code_q, swap_q, done_i & done_q};

  // Enable synchroniser, shared by both paths
  logic enable_meta, enable_sync;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= cal_en;
      enable_sync <= enable_meta;
    end
  end

  // Searches
  cal_fsm #(.SYNCHRONISE(1'b0)) path_i (
    .clk, .rst_n, .cal_en(enable_sync), .trim_static(trim_i), .cmp(cmp_i),
    .code(code_i), .swap(swap_i), .done(done_i)
  );

  cal_fsm #(.SYNCHRONISE(1'b0)) path_q (
    .clk, .rst_n, .cal_en(enable_sync), .trim_static(trim_q), .cmp(cmp_q),
    .code(code_q), .swap(swap_q), .done(done_q)
  );

endmodule
