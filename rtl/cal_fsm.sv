// Start-up offset calibration for the orrery-downmix baseband.
// A rising cal_en, synchronised by two flops, starts a binary search on the trim code, MSB first,
// with one comparator decision per clock, and one redundant decision that checks the boundary the
// last bit did not test. The search is then repeated with the comparator inputs swapped, and the
// two codes are averaged with rounding, so the comparator's own offset cancels. While cal_en is
// low the code follows trim_static, one clock later.
`timescale 1ns / 1ps

// A parent that runs several searches in lockstep synchronises cal_en once and clears
// SYNCHRONISE, because two synchronisers on one pin can resolve a cycle apart.
module cal_fsm #(
  parameter bit SYNCHRONISE = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic [5:0] trim_static,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       swap,
  output logic       done
);

  typedef enum logic [2:0] {IDLE, SEARCH1, CHECK1, SETTLE, SEARCH2, CHECK2, FINISHED} state_t;

  // The comparator decides on the rising edge and its latch holds until the next one, so every
  // register here works on the falling edge, in the middle of that hold window.
  logic       enable_sync;
  state_t     state;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [5:0] first_code;

  // Enable synchroniser
  if (SYNCHRONISE) begin : synchroniser
    logic enable_meta;

    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        enable_meta <= 1'b0;
        enable_sync <= 1'b0;
      end else begin
        enable_meta <= cal_en;
        enable_sync <= enable_meta;
      end
    end
  end else begin : no_synchroniser
    assign enable_sync = cal_en;
  end

  // The trial bit is cleared when the offset is still positive: DOUT high in the first search,
  // DOUT low in the second, because SWAP has exchanged the comparator inputs.
  logic       clear_bit;
  logic [5:0] decided;
  logic [5:0] check_code;
  logic [5:0] checked;
  logic [6:0] code_sum;

  assign clear_bit = (state == SEARCH1 || state == CHECK1) ? cmp : !cmp;
  assign decided   = clear_bit ? (trial & ~(6'd1 << bit_index)) : trial;

  // With the other path's code still moving, an early decision can put the result a step off.
  // The last bit tested one side of the result, so the check tests the other: one code up when
  // bit 0 was kept, the result itself when it was cleared. A rejected check steps down by one.
  assign check_code = (decided[0] && decided != 6'd63) ? decided + 6'd1 : decided;
  assign checked    = (clear_bit && trial != 6'd0) ? trial - 6'd1 : trial;
  assign code_sum   = {1'b0, first_code} + {1'b0, checked} + 7'd1;

  // Search sequence
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= 3'd5;
      trial      <= 6'd0;
      first_code <= 6'd0;
      swap       <= 1'b0;
      done       <= 1'b0;
    end else if (!enable_sync) begin
      state <= IDLE;
      trial <= trim_static;
      swap  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state     <= SEARCH1;
          bit_index <= 3'd5;
          trial     <= 6'b100000;
        end

        SEARCH1, SEARCH2: begin
          if (bit_index != 3'd0) begin
            trial     <= decided | (6'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
          end else if (state == SEARCH1) begin
            trial <= check_code;
            state <= CHECK1;
          end else begin
            trial <= check_code;
            state <= CHECK2;
          end
        end

        // hold the first result for the cycle in which the swap network settles
        CHECK1: begin
          first_code <= checked;
          trial      <= checked;
          swap       <= 1'b1;
          state      <= SETTLE;
        end

        CHECK2: begin
          trial <= code_sum[6:1];
          swap  <= 1'b0;
          done  <= 1'b1;
          state <= FINISHED;
        end

        SETTLE: begin
          state     <= SEARCH2;
          bit_index <= 3'd5;
          trial     <= 6'b100000;
        end

        default: ;
      endcase
    end
  end

  // registered, so the DAC sees one clean change a cycle
  assign code = trial;

endmodule
