// Calibration logic and its offset path on the 50 MHz clock, included in each testbench

  localparam real PERIOD_NS = 20.0;
  localparam int SHOWN = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_en;
  logic [5:0] trim;
  logic [5:0] code;
  logic       swap;
  logic       done;
  logic       dout;
  int         null_hundredths;
  int         offset_hundredths;

  cal_fsm dut (
    .clk, .rst_n, .cal_en, .trim_static(trim), .cmp(dout), .code, .swap, .done
  );

  offset_path path (
    .clk, .code, .swap, .null_hundredths, .offset_hundredths, .dout
  );

  always #(PERIOD_NS / 2) clk = ~clk;
