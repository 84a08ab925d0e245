// ---------------------------------------------------------------------------
// natiq_dtc_code.sv  DTC code pipeline with first-order error feedback
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_dtc_code
  import natiq_pkg::*;
(
  input  logic               clk,
  input  logic               rst,
  input  logic               hold,          // restart as from reset
  input  logic [6:0]         reset_code,    // code of a cleared accumulator
  input  logic [10:0]        first_span,    // the residue terms of acc(1), which prime the
  input  logic signed [18:0] first_parabola, // pipeline while it is held
  input  logic [12:0]        ahead,         // acc(k + 2)
  input  logic [15:0]        gain,          // upper slice, g * 1024 / 3
  input  logic signed [15:0] bow,           // upper slice, h * 2048 / 9
  input  logic [15:0]        gain_preset,   // what the gain and bow reset to
  input  logic signed [15:0] bow_preset,
  output logic [6:0]         code,
  output logic [10:0]        code_span,     // SPAN - q of the code just formed
  output logic signed [18:0] code_parabola, // (q - HALF_SPAN)^2 - SPAN_OFFSET + PARABOLA_ROUND of that code
  output logic [4:0]         edge_expected  // sixteenths of that code's sign due to its step, a cycle later
);

  // ---------------------------------------------------------------- stage 1: residue terms
  // From the look-ahead copy, so the code of edge k + 1 is ready at rising edge k. While
  // held, the stage holds the terms of acc(1) and the products those of acc(0), so the
  // first codes after a restart follow the accumulator as they would with no pipeline.
  // The terms of acc(1) are the channel's constants, because a reset may last one edge.
  function automatic logic [10:0] span_left(input logic [12:0] residue);
    return 11'(SPAN) - 11'(residue[12:3]);
  endfunction

  function automatic logic signed [18:0] parabola(input logic [12:0] residue);
    logic signed [10:0] centred;

    centred = 11'(residue[12:3]) - 11'(HALF_SPAN);
    return 19'(centred * centred) - 19'(SPAN_OFFSET - PARABOLA_ROUND);
  endfunction

  logic               restart;
  logic [10:0]        linear_factor;
  logic signed [18:0] bow_factor;

  assign restart = rst || hold;

  always_ff @(posedge clk) begin
    linear_factor  <= restart ? first_span : span_left(ahead);
    bow_factor     <= restart ? first_parabola : parabola(ahead);
  end

  // ---------------------------------------------------------------- stage 2: products
  // The two products add in one tree with half a unit for the rounding, in 1/256 LSB:
  //   (2 gain (SPAN - q) + bow ((q - HALF_SPAN)^2 - SPAN_OFFSET) / 256 + 1024) / 2048
  // While held the sum is that of acc(0), q = 0, which is (12 gain + 3 bow + 8) / 16. A
  // reset may last a single edge, so it takes the presets while the reset lasts.
  logic [15:0]        gain_operand;
  logic signed [15:0] bow_operand;
  logic signed [29:0] products;
  logic signed [20:0] start;
  logic signed [17:0] target;
  logic [10:0]        span_held;
  logic signed [18:0] parabola_held;

  assign gain_operand = rst ? gain_preset : gain;
  assign bow_operand  = rst ? bow_preset : bow;
  assign products     = 30'(signed'({1'b0, gain})) * 30'(signed'({1'b0, linear_factor})) * 30'sd2
                      + 30'(bow) * 30'(bow_factor >>> PARABOLA_SHIFT) + 30'sd1024;
  assign start        = (21'(gain_operand) * 21'sd12 + 21'(bow_operand) * 21'sd3 + 21'sd8) >>> 4;

  always_ff @(posedge clk) begin
    target        <= restart ? 18'(start) : 18'(products >>> PRODUCT_SHIFT);
    span_held     <= restart ? 11'(SPAN) : linear_factor;
    parabola_held <= restart ? 19'(SPAN * SPAN / 4 - SPAN_OFFSET + PARABOLA_ROUND) : bow_factor;
  end

  // ---------------------------------------------------------------- stage 3: rounding
  // Round half up to whole LSBs, carrying the error to the next code. A code outside
  // 0 to 127 is clipped and drops its error, so the feedback cannot wind up at the ends.
  logic signed [9:0]  error;
  logic signed [18:0] total;
  logic signed [10:0] nearest;
  logic signed [9:0]  rest;
  logic               low;
  logic               high;

  assign total   = 19'(target) + 19'(error);
  assign nearest = 11'((total + 19'(UNIT / 2)) >>> FRACTION);
  assign rest    = 10'(total - (19'(nearest) <<< FRACTION));
  assign low     = nearest < 0;
  assign high    = nearest > 11'sd127;

  // The step of the shaped error is error - rest. One beyond STEP_LIMIT is taken one code
  // the other way while the running error stays within ERROR_BOUND, so the detector's
  // residual keeps clear of 2 LSB peak to peak where plain feedback would reach it.
  logic signed [10:0] jump;
  logic               lower;
  logic               raise;
  logic signed [9:0]  error_next;

  assign jump  = 11'(error) - 11'(rest);
  assign lower = jump > 11'sd240 && nearest != 0 && rest <= 10'(ERROR_BOUND - UNIT);
  assign raise = jump < -11'sd240 && nearest < 11'sd127 && rest >= 10'(UNIT - ERROR_BOUND);

  assign error_next = low || high ? '0
                    : lower       ? rest + 10'(UNIT)
                    : raise       ? rest - 10'(UNIT)
                    :               rest;

  // ---------------------------------------------------------------- expected sign
  // The flop sees the step of the shaped error on top of the loop's own error. In sixteenths
  // of a sign, half at no step and 36 more an LSB of step, held within 2 to 14 so that no
  // sign is ever wholly expected. Formed a cycle after the code, off the rounding loop.
  logic signed [9:0]  error_before;
  logic signed [10:0] shaped_step;
  logic signed [14:0] share;
  logic [4:0]         expected;

  assign shaped_step = 11'(error) - 11'(error_before);
  assign share       = ((15'(shaped_step) <<< 3) + 15'(shaped_step)) >>> 6;
  assign expected    = share < 15'(EXPECT_LOW - EXPECT_MIDDLE)  ? 5'(EXPECT_LOW)
                     : share > 15'(EXPECT_HIGH - EXPECT_MIDDLE) ? 5'(EXPECT_HIGH)
                     :                                             5'(share + 15'(EXPECT_MIDDLE));

  // ---------------------------------------------------------------- rising edge
  logic [6:0] code_next;

  always_ff @(posedge clk) begin
    if (restart) begin
      code_next     <= reset_code;
      error         <= '0;
      error_before  <= '0;
      code_span     <= 11'(SPAN);
      code_parabola <= 19'(SPAN * SPAN / 4 - SPAN_OFFSET + PARABOLA_ROUND);
      edge_expected <= 5'(EXPECT_MIDDLE);
    end else begin
      if (low)
        code_next <= 7'd0;
      else if (high)
        code_next <= 7'd127;
      else if (lower)
        code_next <= 7'(nearest - 11'sd1);
      else if (raise)
        code_next <= 7'(nearest + 11'sd1);
      else
        code_next <= 7'(nearest);
      error         <= error_next;
      error_before  <= error;
      code_span     <= span_held;
      code_parabola <= parabola_held;
      edge_expected <= expected;
    end
  end

  // ---------------------------------------------------------------- falling edge
  // The code changes one reference cycle behind the ratio. Only a register copy
  // crosses the half period.
  always_ff @(negedge clk) begin
    if (rst)
      code <= reset_code;
    else
      code <= code_next;
  end

endmodule
