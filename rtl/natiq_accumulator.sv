// ---------------------------------------------------------------------------
// natiq_accumulator.sv  first-order channel accumulator and ratio bits
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_accumulator
  import natiq_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic [11:0] channel,          // MHz
  input  logic        count_mode,       // ratio 21 for the beat counts, accumulator cleared
  output logic [12:0] residue,          // accumulator, 0 to MODULUS - 1
  output logic        integer_channel,
  output logic [12:0] mean_residue,     // (MODULUS - d) / 2, d = gcd(step, MODULUS)
  output logic [23:0] bow_mean,         // MODULUS^2 / 12 + d^2 / 6, rounded down
  output logic [3:0]  ratio
);

  // ---------------------------------------------------------------- channel split
  // channel / 96 is (channel / 32) / 3, and x * 171 >> 9 equals x / 3 for x < 128.
  logic [6:0]  coarse;
  logic [6:0]  quotient;
  logic [11:0] remainder;
  logic [12:0] step;

  assign coarse          = channel[11:5];
  assign quotient        = 7'((16'(coarse) * 16'd171) >> 9);
  assign remainder       = channel - 12'(quotient) * 12'd96;
  assign step            = {remainder[6:0], 6'b0};
  assign integer_channel = (remainder == 12'd0);

  // ---------------------------------------------------------------- visited residues
  // The channel visits MODULUS / d residues spaced by d = 64 gcd(remainder, 96). Their mean
  // and the mean of (a - MODULUS/2)^2 centre the LMS regressors, so a one-sided sign moves
  // neither loop. gcd(remainder, 96) is 2^min(tz, 5), times 3 when 3 divides the remainder.
  logic [2:0] twos;
  logic       threes;
  logic [6:0] third;

  assign third  = 7'((14'(remainder[6:0]) * 14'd171) >> 9);
  assign threes = (7'(third * 7'd3) == remainder[6:0]);

  assign twos = remainder[0] ? 3'd0 : remainder[1] ? 3'd1 : remainder[2] ? 3'd2 :
                remainder[3] ? 3'd3 : remainder[4] ? 3'd4 : 3'd5;

  logic [12:0] half_spacing;
  logic [23:0] spread;

  assign half_spacing = threes ? 13'(96 << twos) : 13'(32 << twos);
  assign mean_residue = 13'(HALF_MODULUS) - half_spacing;
  assign bow_mean     = 24'(BOW_OFFSET) + spread;

  always_comb begin
    case ({threes, twos})
      {1'b0, 3'd0}: spread = 24'd682;
      {1'b0, 3'd1}: spread = 24'd2730;
      {1'b0, 3'd2}: spread = 24'd10922;
      {1'b0, 3'd3}: spread = 24'd43690;
      {1'b0, 3'd4}: spread = 24'd174762;
      {1'b0, 3'd5}: spread = 24'd699050;
      {1'b1, 3'd0}: spread = 24'd6144;
      {1'b1, 3'd1}: spread = 24'd24576;
      {1'b1, 3'd2}: spread = 24'd98304;
      {1'b1, 3'd3}: spread = 24'd393216;
      {1'b1, 3'd4}: spread = 24'd1572864;
      default:      spread = 24'd6291456;
    endcase
  end

  // ---------------------------------------------------------------- accumulator
  logic [13:0] sum;
  logic        wrap;
  logic [3:0]  ratio_next;

  assign sum  = {1'b0, residue} + {1'b0, step};
  assign wrap = sum >= 14'(MODULUS);

  always_ff @(posedge clk) begin
    if (rst) begin
      residue    <= '0;
      ratio_next <= 4'd9;
    end else if (count_mode) begin
      residue    <= '0;
      ratio_next <= 4'(COUNT_RATIO - RATIO_BASE);
    end else begin
      residue    <= wrap ? 13'(sum - 14'(MODULUS)) : sum[12:0];
      ratio_next <= 4'(quotient + 7'(wrap) - 7'(RATIO_BASE));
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
