// ---------------------------------------------------------------------------
// natiq_dtc_code.sv  DTC code with first-order error feedback
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_dtc_code
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,
  input  logic                        hold,          // restart as from reset
  input  logic [6:0]                  reset_code,    // code of a cleared accumulator
  input  logic [12:0]                 residue,       // accumulator, updated on the rising edge
  input  logic [GAIN_WIDTH-1:0]       gain,          // g * MODULUS * 2^16
  input  logic signed [BOW_WIDTH-1:0] bow,           // h * 2^16
  output logic [6:0]                  code,
  output logic [12:0]                 edge_residue,  // residue behind the last reference edge
  output logic [4:0]                  edge_expected  // sixteenths of that edge's sign due to its step
);

  // ---------------------------------------------------------------- code sum
  // Reference edge j takes acc(j-2). At rising edge k the accumulator still holds
  // acc(k-1), which sets the code for edge k + 1. Units of 2^-16 / MODULUS^2 LSB:
  //   linear  gain * (MODULUS - a)
  //   bow     h * ((a - MODULUS/2)^2 - MODULUS^2/12)
  logic signed [SUM_WIDTH-1:0] error;
  logic signed [SUM_WIDTH-1:0] linear;
  logic signed [SUM_WIDTH-1:0] parabola;
  logic signed [SUM_WIDTH-1:0] bow_term;
  logic signed [SUM_WIDTH-1:0] sum;
  logic signed [14:0]          centred;

  assign centred  = 15'(residue) - 15'(HALF_MODULUS);
  assign linear   = SUM_WIDTH'(gain) * SUM_WIDTH'(13'(MODULUS) - residue);
  assign parabola = SUM_WIDTH'(centred) * SUM_WIDTH'(centred) - SUM_WIDTH'(BOW_OFFSET);
  assign bow_term = SUM_WIDTH'(bow) * parabola;
  assign sum      = linear + bow_term + error;

  // ---------------------------------------------------------------- rounding
  // Round half up by whole units of 9 * 2^38, then divide by 9 as w * 7282 >> 16,
  // which is exact for w below 32760.
  logic signed [SUM_WIDTH-1:0] biased;
  logic signed [SUM_WIDTH-1:0] whole;
  logic [31:0]                 nearest;
  logic signed [SUM_WIDTH-1:0] rest;
  logic                        low;
  logic                        high;

  assign biased  = sum + (SUM_WIDTH'(9) <<< (UNIT_SHIFT - 1));
  assign whole   = biased >>> UNIT_SHIFT;
  assign nearest = (32'(whole[13:0]) * 32'd7282) >> 16;
  assign low     = whole < 0;
  assign high    = !low && nearest > 32'd127;
  assign rest    = sum - (SUM_WIDTH'(signed'(nearest)) * SUM_WIDTH'(9) <<< UNIT_SHIFT);

  // ---------------------------------------------------------------- limited step
  // The step of the shaped error is error - rest. One beyond STEP_LIMIT is taken one code
  // the other way while the running error stays within ERROR_BOUND, so the detector's
  // residual keeps clear of 2 LSB peak to peak where plain feedback would reach it.
  logic signed [SUM_WIDTH-1:0] unit;
  logic signed [SUM_WIDTH-1:0] jump;
  logic                        lower;
  logic                        raise;

  assign unit  = SUM_WIDTH'(9) <<< UNIT_SHIFT;
  assign jump  = error - rest;
  assign lower = jump > SUM_WIDTH'(STEP_LIMIT) && nearest != 32'd0
                 && rest + unit <= SUM_WIDTH'(ERROR_BOUND);
  assign raise = jump < -SUM_WIDTH'(STEP_LIMIT) && nearest < 32'd127
                 && rest - unit >= -SUM_WIDTH'(ERROR_BOUND);

  // ---------------------------------------------------------------- expected sign
  // The flop sees the step of the shaped error (error_next - error) on top of the loop's
  // own error. In sixteenths of a sign, half at no step and 36 more an LSB of step, held
  // within 2 to 14 so that no sign is ever wholly expected. A noiseless pattern would
  // otherwise freeze the loops wherever no sign contradicts its step.
  logic signed [SUM_WIDTH-1:0] error_next;
  logic signed [SUM_WIDTH-1:0] step;
  logic signed [15:0]          share;
  logic [4:0]                  expected;

  assign error_next = low || high ? '0
                    : lower       ? rest + unit
                    : raise       ? rest - unit
                    :               rest;
  assign step     = error_next - error;
  assign share    = 16'(step >>> EXPECT_SHIFT) + 16'(EXPECT_MIDDLE);
  assign expected = share < 16'(EXPECT_LOW)  ? 5'(EXPECT_LOW)
                  : share > 16'(EXPECT_HIGH) ? 5'(EXPECT_HIGH)
                  :                            share[4:0];

  // ---------------------------------------------------------------- rising edge
  // A saturated code drops its error, so the feedback cannot wind up at the range ends.
  logic [6:0]  code_next;
  logic [12:0] code_residue;
  logic [4:0]  code_expected;

  always_ff @(posedge clk) begin
    if (rst || hold) begin
      code_next     <= reset_code;
      error         <= '0;
      code_residue  <= '0;
      edge_residue  <= '0;
      code_expected <= 5'(EXPECT_MIDDLE);
      edge_expected <= 5'(EXPECT_MIDDLE);
    end else begin
      if (low)
        code_next <= 7'd0;
      else if (high)
        code_next <= 7'd127;
      else if (lower)
        code_next <= nearest[6:0] - 7'd1;
      else if (raise)
        code_next <= nearest[6:0] + 7'd1;
      else
        code_next <= nearest[6:0];
      error         <= error_next;
      code_residue  <= residue;
      edge_residue  <= code_residue;
      code_expected <= expected;
      edge_expected <= code_expected;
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
