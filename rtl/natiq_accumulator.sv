// ---------------------------------------------------------------------------
// natiq_accumulator.sv  channel accumulator, look-ahead copy and ratio bits
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_accumulator
  import natiq_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic        count_mode,       // ratio 21 for the beat counts, accumulator cleared
  input  logic        channel_load,     // a new step: the look-ahead copy starts again from acc
  input  logic [6:0]  quotient,         // channel / 96
  input  logic [12:0] step,
  output logic [12:0] residue,          // acc(k), 2048 digit + field
  output logic [12:0] ahead,            // acc(k + 2)
  output logic [3:0]  ratio
);

  // ---------------------------------------------------------------- modulo-3 adder
  // The field carries into the digit, and the digit wraps at 3, which is the carry out
  // of the whole accumulator.
  function automatic logic [13:0] advance(input logic [12:0] value, input logic [12:0] increment);
    logic [11:0] field;
    logic [2:0]  digit;
    logic        wrap;

    field = 12'(value[10:0]) + 12'(increment[10:0]);
    digit = 3'(value[12:11]) + 3'(increment[12:11]) + 3'(field[11]);
    wrap  = digit >= 3'd3;
    return {wrap, wrap ? 2'(digit - 3'd3) : digit[1:0], field[10:0]};
  endfunction

  // ---------------------------------------------------------------- look-ahead start
  // Two steps: the field doubled, its top bit carried into the doubled digit.
  logic [12:0] twice;
  logic [2:0]  twice_digit;

  assign twice_digit = {step[12:11], 1'b0} + 3'(step[10]);
  assign twice       = {twice_digit >= 3'd3 ? 2'(twice_digit - 3'd3) : twice_digit[1:0], step[9:0], 1'b0};

  // ---------------------------------------------------------------- accumulators
  logic [13:0] sum;
  logic [13:0] sum_ahead;
  logic [14:0] three_ahead;
  logic [12:0] resumed;
  logic [3:0]  ratio_next;

  assign sum         = advance(residue, step);
  assign sum_ahead   = advance(ahead, step);
  assign three_ahead = 15'(residue) + 15'(step) + (15'(step) << 1);
  assign resumed     = three_ahead >= 15'(3 * MODULUS) ? 13'(three_ahead - 15'(3 * MODULUS))
                     : three_ahead >= 15'(2 * MODULUS) ? 13'(three_ahead - 15'(2 * MODULUS))
                     : three_ahead >= 15'(MODULUS)     ? 13'(three_ahead - 15'(MODULUS))
                     :                                   13'(three_ahead);

  always_ff @(posedge clk) begin
    if (rst) begin
      residue    <= '0;
      ahead      <= twice;
      ratio_next <= 4'd9;
    end else if (count_mode) begin
      residue    <= '0;
      ahead      <= twice;
      ratio_next <= 4'(COUNT_RATIO - RATIO_BASE);
    end else begin
      residue    <= sum[12:0];
      ahead      <= channel_load ? resumed : sum_ahead[12:0];
      ratio_next <= quotient[3:0] + 4'(sum[13]);
    end
  end

  // ---------------------------------------------------------------- ratio bits
  // Moved to the falling edge, half a period from the divider's end of cycle.
  // Only a register copy crosses the half period.
  always_ff @(negedge clk) begin
    if (rst)
      ratio <= 4'd9;
    else
      ratio <= ratio_next;
  end

endmodule
