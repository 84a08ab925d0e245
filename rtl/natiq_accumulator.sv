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
  input  logic [5:0]  fine,             // 15.625 kHz steps
  input  logic        count_mode,       // ratio 21 for the beat counts, accumulator cleared
  output logic [12:0] residue,          // accumulator, 0 to MODULUS - 1
  output logic        integer_channel,
  output logic [12:0] twice_mean,       // MODULUS - d, d = gcd(step, MODULUS)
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
  assign step            = {remainder[6:0], fine};
  assign integer_channel = (step == 13'd0);

  // ---------------------------------------------------------------- visited residues
  // The channel visits MODULUS / d residues spaced by d = gcd(step, MODULUS), that is
  // 2^min(tz, 11), times 3 when 3 divides the step. Their mean and the mean of
  // (a - MODULUS/2)^2 centre the LMS regressors, so a one-sided sign moves neither loop.
  // The step is 64 remainder + fine, and 64 is 1 modulo 3.
  logic [3:0]  twos;
  logic        threes;
  logic [7:0]  digits;
  logic [7:0]  third;
  logic [12:0] spacing;
  logic [23:0] spread;

  assign twos = step[0] ? 4'd0 : step[1] ? 4'd1 : step[2] ? 4'd2 : step[3] ? 4'd3 :
                step[4] ? 4'd4 : step[5] ? 4'd5 : step[6] ? 4'd6 : step[7] ? 4'd7 :
                step[8] ? 4'd8 : step[9] ? 4'd9 : step[10] ? 4'd10 : 4'd11;

  assign digits     = 8'(remainder[6:0]) + 8'(fine);
  assign third      = 8'((19'(digits) * 19'd683) >> 11);
  assign threes     = (8'(third * 8'd3) == digits);
  assign spacing    = threes ? 13'(13'd3 << twos) : 13'(13'd1 << twos);
  assign twice_mean = 13'(MODULUS) - spacing;
  assign bow_mean   = 24'(BOW_OFFSET) + spread;

  always_comb begin
    if (threes)
      spread = (twos == 4'd0) ? 24'd1 : 24'(24'd3 << (2 * twos - 1));
    else
      case (twos)
        4'd0, 4'd1: spread = 24'd0;
        4'd2:       spread = 24'd2;
        4'd3:       spread = 24'd10;
        4'd4:       spread = 24'd42;
        4'd5:       spread = 24'd170;
        4'd6:       spread = 24'd682;
        4'd7:       spread = 24'd2730;
        4'd8:       spread = 24'd10922;
        4'd9:       spread = 24'd43690;
        4'd10:      spread = 24'd174762;
        default:    spread = 24'd699050;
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
