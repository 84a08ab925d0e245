// ---------------------------------------------------------------------------
// natiq_gain_lms.sv  sign-LMS loop on the DTC gain
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_gain_lms
  import natiq_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  enable,
  input  logic                  geared,         // the sign's weight, else the bare sign
  input  logic                  sign,           // of the edge whose code the regressor came with
  input  logic [4:0]            expected,       // that edge's expected sixteenths, a cycle early
  input  logic [10:0]           code_span,      // SPAN - q of the code just formed
  input  logic [10:0]           twice_mean,     // twice the mean of SPAN - q over the channel
  input  logic [4:0]            step_shift,     // mu = 63/64 2^-step_shift, 6 or more
  input  logic [15:0]           preset,         // upper slice, g * 1024 / 3
  input  logic                  load,
  input  logic                  rescale,        // start g = g * from / to
  input  logic [11:0]           from_channel,
  input  logic [11:0]           to_channel,
  output logic [GAIN_WIDTH-1:0] gain,           // upper slice and lower slice
  output logic signed [14:0]    toward,         // the regressor that meets the sign
  output logic                  busy,
  output logic                  at_limit
);

  logic [15:0]      high;
  logic [SLICE-1:0] low;

  assign gain = {high, low};

  // ---------------------------------------------------------------- regressor
  // 7 (2 (SPAN - q) - twice the mean), 7/64 of (r - mean r) * 2^10, then its product with
  // the expected part of the sign a cycle later, as the sign arrives.
  logic signed [14:0] regressor;
  logic signed [11:0] centred;
  logic signed [19:0] expected_part;

  assign centred = (12'(code_span) << 1) - 12'(twice_mean);

  always_ff @(posedge clk) begin
    if (rst) begin
      regressor     <= '0;
      toward        <= '0;
      expected_part <= '0;
    end else begin
      regressor     <= (15'(centred) <<< 3) - 15'(centred);
      toward        <= regressor;
      expected_part <= 20'(regressor) * 20'(signed'({1'b0, expected}));
    end
  end

  // ---------------------------------------------------------------- update
  // The weighted step is (16 sign - expected) times the regressor, the bare one 8 sign
  // times it. The lower slice takes it with its carry, the upper slice a cycle later.
  logic signed [19:0] product;
  logic [4:0]         shift;
  logic signed [19:0] delta;
  logic               carry;
  logic signed [5:0]  delta_high;
  logic [SLICE:0]     low_sum;
  logic signed [17:0] high_sum;

  assign product  = !geared ? (sign ? 20'(toward) <<< 3 : -(20'(toward) <<< 3))
                  : sign    ? (20'(toward) <<< 4) - expected_part
                  :           -expected_part;
  assign shift    = step_shift < 5'(STEP_SHIFT_MIN) ? 5'd0 : step_shift - 5'(STEP_SHIFT_MIN);
  assign low_sum  = {1'b0, low} + {1'b0, delta[SLICE-1:0]};
  assign high_sum = 18'(high) + 18'(delta_high) + 18'(carry);

  // ---------------------------------------------------------------- rescale
  // The gain is held per reference period, G = N g, across a channel write. It is
  // multiplied by the old channel and divided by the new one, one bit a cycle each.
  logic                          multiplying;
  logic [5:0]                    count;
  logic [PRODUCT_BITS-1:0]       work;
  logic [12:0]                   partial;
  logic [11:0]                   factor;
  logic [12:0]                   added;
  logic [12:0]                   trial;
  logic                          fits;
  logic [PRODUCT_BITS-1:0]       quotient;
  logic [PRODUCT_BITS-SLICE-1:0] quotient_high;

  assign added         = {1'b0, work[PRODUCT_BITS-1:GAIN_WIDTH]} + (work[0] ? 13'(factor) : 13'd0);
  assign trial         = {partial[11:0], work[PRODUCT_BITS-1]};
  assign fits          = trial >= 13'(factor);
  assign quotient      = {work[PRODUCT_BITS-2:0], fits};
  assign quotient_high = quotient[PRODUCT_BITS-1:SLICE];

  always_ff @(posedge clk) begin
    if (rst || load) begin
      high        <= preset > 16'(GAIN_HIGH_LIMIT) ? 16'(GAIN_HIGH_LIMIT) : preset;
      low         <= '0;
      delta       <= '0;
      delta_high  <= '0;
      carry       <= 1'b0;
      busy        <= 1'b0;
      multiplying <= 1'b0;
      count       <= '0;
      work        <= '0;
      partial     <= '0;
      factor      <= '0;
    end else if (rescale && to_channel != 12'd0) begin
      busy        <= 1'b1;
      multiplying <= 1'b1;
      count       <= 6'(GAIN_WIDTH - 1);
      work        <= PRODUCT_BITS'(gain);
      factor      <= from_channel;
      partial     <= '0;
      delta       <= '0;
      delta_high  <= '0;
      carry       <= 1'b0;
    end else if (busy && multiplying) begin
      work  <= {added, work[GAIN_WIDTH-1:1]};
      count <= count - 6'd1;
      if (count == 6'd0) begin
        multiplying <= 1'b0;
        count       <= 6'(PRODUCT_BITS - 1);
        factor      <= to_channel;
      end
    end else if (busy) begin
      partial <= fits ? trial - 13'(factor) : trial;
      work    <= quotient;
      count   <= count - 6'd1;
      if (count == 6'd0) begin
        busy <= 1'b0;
        high <= quotient_high > (PRODUCT_BITS-SLICE)'(GAIN_HIGH_LIMIT) ? 16'(GAIN_HIGH_LIMIT)
                                                                       : 16'(quotient_high);
        low  <= quotient[SLICE-1:0];
      end
    end else begin
      delta      <= enable ? product >>> shift : 20'sd0;
      low        <= low_sum[SLICE-1:0];
      carry      <= low_sum[SLICE];
      delta_high <= 6'(delta >>> SLICE);
      if (high_sum < 0)
        high <= '0;
      else if (high_sum > 18'(GAIN_HIGH_LIMIT))
        high <= 16'(GAIN_HIGH_LIMIT);
      else
        high <= high_sum[15:0];
    end
  end

  assign at_limit = (high == '0) || (high == 16'(GAIN_HIGH_LIMIT));

endmodule
