// ---------------------------------------------------------------------------
// natiq_bow_lms.sv  sign-LMS loop on the DTC bow
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_bow_lms
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,
  input  logic                        enable,
  input  logic                        sign,           // of the edge whose code the regressor came with
  input  logic [4:0]                  expected,       // that edge's expected sixteenths, a cycle early
  input  logic signed [18:0]          code_parabola,  // (q - HALF_SPAN)^2 - SPAN_OFFSET + PARABOLA_ROUND of the code just formed
  input  logic [16:0]                 spread,         // its mean over the channel
  input  logic [4:0]                  step_shift,     // mu = 63/64 576 2^-step_shift, 6 or more
  input  logic signed [15:0]          preset,         // upper slice, h * 2048 / 9
  input  logic                        load,
  output logic signed [BOW_WIDTH-1:0] bow,            // upper slice and lower slice
  output logic                        at_limit
);

  logic signed [15:0] high;
  logic [SLICE-1:0]   low;

  assign bow = {high, low};

  // ---------------------------------------------------------------- regressor
  // 7 ((q - HALF_SPAN)^2 - its mean), 7/64 of ((r - 1/2)^2 - its mean) * SPAN^2 * 2^6,
  // then its product with the expected part of the sign a cycle later.
  logic signed [18:0] centred;
  logic signed [21:0] regressor;
  logic signed [21:0] toward;
  logic signed [25:0] expected_part;

  assign centred = code_parabola - 19'(spread) - 19'(PARABOLA_ROUND);

  always_ff @(posedge clk) begin
    if (rst) begin
      regressor     <= '0;
      toward        <= '0;
      expected_part <= '0;
    end else begin
      regressor     <= (22'(centred) <<< 3) - 22'(centred);
      toward        <= regressor;
      expected_part <= 26'(regressor) * 26'(signed'({1'b0, expected}));
    end
  end

  // ---------------------------------------------------------------- update
  // (16 sign - expected) times the regressor; the lower slice takes it with its carry,
  // the upper slice a cycle later.
  logic signed [25:0] product;
  logic [4:0]         shift;
  logic signed [25:0] delta;
  logic               carry;
  logic signed [11:0] delta_high;
  logic [SLICE:0]     low_sum;
  logic signed [17:0] high_sum;

  assign product  = sign ? (26'(toward) <<< 4) - expected_part : -expected_part;
  assign shift    = step_shift < 5'(STEP_SHIFT_MIN) ? 5'd0 : step_shift - 5'(STEP_SHIFT_MIN);
  assign low_sum  = {1'b0, low} + {1'b0, delta[SLICE-1:0]};
  assign high_sum = 18'(high) + 18'(delta_high) + 18'(carry);

  always_ff @(posedge clk) begin
    if (rst || load) begin
      high       <= preset;
      low        <= '0;
      delta      <= '0;
      delta_high <= '0;
      carry      <= 1'b0;
    end else begin
      delta      <= enable ? product >>> shift : 26'sd0;
      low        <= low_sum[SLICE-1:0];
      carry      <= low_sum[SLICE];
      delta_high <= 12'(delta >>> SLICE);
      if (high_sum > 18'(BOW_HIGH_LIMIT))
        high <= 16'(BOW_HIGH_LIMIT);
      else if (high_sum < -18'(BOW_HIGH_LIMIT))
        high <= -16'(BOW_HIGH_LIMIT);
      else
        high <= high_sum[15:0];
    end
  end

  assign at_limit = (high == 16'(BOW_HIGH_LIMIT)) || (high == -16'(BOW_HIGH_LIMIT));

endmodule
