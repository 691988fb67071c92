// Offset path of the receiver as the calibration logic sees it: trim DAC, baseband and comparator
`timescale 1ns / 1ps

package offset_model;

  // The baseband is counted in hundredths of a trim code, so that the bench's expectation and
  // the model agree exactly on a null that falls on a code.
  function automatic logic decides_high(input int trial, input logic swapped,
                                        input int null_position, input int offset);
    int baseband;
    baseband = 100 * trial - null_position;
    return (swapped ? -baseband : baseband) + offset > 0;
  endfunction

endpackage

module offset_path #(
  parameter real CODE_SETTLE_NS = 8.0,
  parameter real SWAP_SETTLE_NS = 20.0
) (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       swap,
  input  int         null_hundredths,
  input  int         offset_hundredths,
  output logic       dout
);

  realtime code_changed, swap_changed;

  always @(code) code_changed = $realtime;
  always @(swap) swap_changed = $realtime;

  // A decision on a baseband that has not settled, or on an unknown code, is unknown. The NOR
  // latch holds DOUT from about 1 ns after the rising edge until the next one.
  always @(posedge clk) begin
    if ((^{code, swap}) === 1'bx || $realtime - code_changed < CODE_SETTLE_NS
        || $realtime - swap_changed < SWAP_SETTLE_NS)
      dout <= #1 1'bx;
    else
      dout <= #1 offset_model::decides_high(code, swap, null_hundredths, offset_hundredths);
  end

endmodule
