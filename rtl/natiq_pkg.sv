// ---------------------------------------------------------------------------
// natiq_pkg.sv  shared constants of the loop logic
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

package natiq_pkg;

  // ---------------------------------------------------------------- frequency plan
  localparam int     MODULUS      = 6144;             // 96 x 64, a fine step of 15.625 kHz
  localparam int     HALF_MODULUS = 3072;
  localparam int     RATIO_BASE   = 16;               // N = 16 + 8 b3 + 4 b2 + 2 b1 + b0
  localparam int     COUNT_RATIO  = 21;               // beat counts, folds only below 2016 MHz

  // ---------------------------------------------------------------- residue
  // The accumulator is an 11-bit field and a modulo-3 digit, a = 2048 digit + field, so its
  // wrap is a carry out of the digit. The code's products take its upper 10 bits, q = a >> 3,
  // in units of SPAN per VCO period.
  localparam int     FIELD_WIDTH  = 11;
  localparam int     SPAN         = 768;              // MODULUS >> 3
  localparam int     HALF_SPAN    = 384;
  localparam int     SPAN_OFFSET  = 49152;            // SPAN^2 / 12

  // ---------------------------------------------------------------- code sum
  // Sums are in 1/256 code LSB. The gain's upper slice holds g / SPAN * 2^18 (g * 1024 / 3)
  // and the bow's h / SPAN^2 * 2^27 (h * 2048 / 9), so neither product needs a division.
  localparam int     FRACTION     = 8;
  localparam int     UNIT         = 256;
  localparam int     STEP_LIMIT   = 240;              // 15/16 LSB, largest step of the shaped error
  localparam int     ERROR_BOUND  = 160;              // 5/8 LSB, running error
  localparam int     PRODUCT_SHIFT  = 11;
  localparam int     PARABOLA_SHIFT = 8;             // the bow product takes the parabola's upper 11 bits
  localparam int     PARABOLA_ROUND = 128;           // held in the parabola, so those bits are rounded
  localparam int     EXPECT_MIDDLE = 8;
  localparam int     EXPECT_LOW   = 2;
  localparam int     EXPECT_HIGH  = 14;
  localparam int     WEIGHT_SHIFT = 3;                // a sign without a shaped step weighs 8, one step

  // ---------------------------------------------------------------- gain and bow registers
  // Each is a sliced accumulator: a 14-bit lower slice and a 16-bit upper slice that takes
  // the lower slice's carry a cycle later. The LMS regressors are scaled by 7/64 in place of
  // the 1/9 that the units leave, which makes every step 63/64 of 2^-shift.
  localparam int     SLICE        = 14;
  localparam int     GAIN_WIDTH   = 30;
  localparam int     GAIN_HIGH_LIMIT = 43690;         // g just under 128 LSB
  localparam int     STEP_SHIFT_MIN = 6;
  localparam int     BOW_WIDTH    = 30;
  localparam int     BOW_HIGH_LIMIT = 29127;          // |h| just under 128 LSB

  // ---------------------------------------------------------------- offset loop
  localparam int     TRIM_WIDTH   = 6;
  localparam int     TRIM_MIDDLE  = 32;
  localparam int     TRIM_TOP     = 63;
  localparam int     OFFSET_FAST  = 4;                // signs a trim step, offset loop alone
  localparam int     OFFSET_SLOW  = 64;               // signs a trim step, under the LMS loops

  // ---------------------------------------------------------------- sign monitor
  // Running average of +-1 with a time constant of 64 cycles, full scale 16384.
  localparam int     BALANCE_SHIFT = 6;
  localparam int     BALANCE_STEP  = 256;
  localparam int     BALANCE_LIMIT = 8192;            // |mean sign| of one half
  localparam int     STUCK_LIMIT   = 4096;            // equal signs in a row

  // ---------------------------------------------------------------- defaults
  localparam int     SETTLE_CYCLES = 1024;            // offset loop alone after lock
  localparam int     GAIN_SHIFT    = 6;               // mu of the gain loop, 2^-6
  localparam int     BOW_SHIFT     = 15;              // mu of the bow loop, 576 * 2^-15
  localparam int     GAIN_FINE_SHIFT = 11;            // gain step once the coarse updates are done
  localparam int     BOW_FINE_SHIFT  = 15;
  localparam int     COARSE_UNITS    = 8;             // coarse updates in units of COARSE_UNIT
  localparam int     COARSE_UNIT     = 64;

  // ---------------------------------------------------------------- gain rescale
  localparam int     PRODUCT_BITS  = 42;              // gain times the old channel, one bit a cycle

  // ---------------------------------------------------------------- sequencer
  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] CAL     = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] CLOSE   = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  // FAIL causes in STATUS
  localparam logic [2:0] CAUSE_NONE    = 3'd0;
  localparam logic [2:0] CAUSE_ENTRY   = 3'd1;     // implausible count or Kvco
  localparam logic [2:0] CAUSE_ORDER   = 3'd2;     // a band not above the one below
  localparam logic [2:0] CAUSE_HOLE    = 3'd3;     // adjacent bands do not overlap
  localparam logic [2:0] CAUSE_SPAN    = 3'd4;     // the table misses 2390 or 2495 MHz
  localparam logic [2:0] CAUSE_LIMIT   = 3'd5;     // the search ran past band 0 or 15
  localparam logic [2:0] CAUSE_COUNTS  = 3'd6;     // four counts without a band
  localparam logic [2:0] CAUSE_ACQUIRE = 3'd7;     // no lock within 40 us

  // filter presets
  localparam logic [1:0] PRESET_OFF    = 2'd0;
  localparam logic [1:0] PRESET_THIRD  = 2'd1;
  localparam logic [1:0] PRESET_HALF   = 2'd2;
  localparam logic [1:0] PRESET_TWO    = 2'd3;

  // ---------------------------------------------------------------- waits, in reference cycles
  localparam int     BIAS_CYCLES    = 192;            // 2 us
  localparam int     PRESET_CYCLES  = 768;            // 8 us, the filter preset settling
  localparam int     BAND_CYCLES    = 16;             // a band change with the preset held
  localparam int     CAL_CYCLES     = 1920;           // 20 us counts
  localparam int     SEARCH_CYCLES  = 480;            // 5 us counts
  localparam int     QUIET_CYCLES   = 256;
  localparam int     ACQUIRE_CYCLES = 3840;           // 40 us
  localparam int     LOSS_LIMIT     = 16;             // net window-flop hits
  localparam int     SEARCH_TRIES   = 4;

  // ---------------------------------------------------------------- band table
  // Counts are beats against ratio 21 in 20 us, so a count c is 21 (96 + c / 20) MHz and
  // 21 c = 20 f - 40320 with f in MHz.
  localparam int     COUNT_LOW      = 8;              // 2024 MHz, just above the fold
  localparam int     COUNT_HIGH     = 900;            // 2961 MHz
  localparam int     SLOPE_LOW      = 16;             // 28 MHz/V over vdd / 3
  localparam int     SLOPE_HIGH     = 128;            // 224 MHz/V
  // 8 x 80 MHz/V x 200 uA in count x code units, with the presets 0.564 V apart as at 1.71 V
  // (5503), over the pump's charge gain within 10 ps of aligned edges (1.474 at tt), because
  // the loop works there in lock. The slope reads Kvco in proportion to the supply, so the loop
  // gain is nominal at the low end, where the slow corner's phase margin is smallest.
  localparam int     PRODUCT        = 3733;
  localparam int     CHANNEL_LOW    = 2390;
  localparam int     CHANNEL_HIGH   = 2495;

  // ---------------------------------------------------------------- channel constants
  // What natiq_channel leaves after a channel write. The testbenches and the co-simulation
  // wrapper, whose channel is fixed, take them from this function.
  typedef struct packed {
    logic [6:0]  quotient;                            // channel / 96
    logic [12:0] step;                                // accumulator step
    logic [10:0] twice_mean;                          // SPAN + e, twice the mean of SPAN - q
    logic [16:0] spread;                              // e^2 / 6, rounded down
    logic [10:0] first_span;                          // SPAN - q at acc(1), the step
    logic [18:0] first_parabola;                      // (q - HALF_SPAN)^2 - SPAN_OFFSET + PARABOLA_ROUND there
  } channel_t;

  function automatic logic [23:0] bow_spread(input logic [3:0] twos, input logic threes);
    if (threes)
      return (twos == 4'd0) ? 24'd1 : 24'(24'd3 << (2 * twos - 1));
    case (twos)
      4'd0, 4'd1: return 24'd0;
      4'd2:       return 24'd2;
      4'd3:       return 24'd10;
      4'd4:       return 24'd42;
      4'd5:       return 24'd170;
      4'd6:       return 24'd682;
      4'd7:       return 24'd2730;
      4'd8:       return 24'd10922;
      4'd9:       return 24'd43690;
      4'd10:      return 24'd174762;
      default:    return 24'd699050;
    endcase
  endfunction

  // The code's residues q = a >> 3 are spaced by e = d / 8 when 8 divides d = gcd(step,
  // MODULUS), and cover every value when d divides 8. The LMS regressors are centred on
  // their means over those residues, SPAN + e for twice that of SPAN - q and
  // SPAN_OFFSET + e^2 / 6 for that of (q - HALF_SPAN)^2. Steps with d of 3, 6 or 12 take
  // e = 1, a centre off by a fraction of a residue unit.
  function automatic logic [10:0] twice_span_mean(input logic [3:0] twos, input logic threes);
    if (twos < 4'd3)
      return 11'(SPAN + 1);
    return 11'(SPAN) + (threes ? 11'(11'd3 << (twos - 4'd3)) : 11'(11'd1 << (twos - 4'd3)));
  endfunction

  function automatic logic [16:0] span_spread(input logic [3:0] twos, input logic threes);
    if (twos < 4'd3)
      return '0;
    return 17'(bow_spread(twos - 4'd3, threes));
  endfunction

  function automatic channel_t channel_constants(input int channel, input int fine);
    channel_t result;
    int       step;
    int       twos;
    logic     threes;

    result.quotient = 7'(channel / 96);
    step            = (channel % 96) * 64 + fine;
    result.step     = 13'(step);
    twos            = 0;
    while (twos < 11 && (step >> twos) % 2 == 0)
      twos++;
    threes            = (step % 3 == 0);
    result.twice_mean     = twice_span_mean(4'(twos), threes);
    result.spread         = span_spread(4'(twos), threes);
    result.first_span     = 11'(SPAN - step / 8);
    result.first_parabola = 19'((step / 8 - HALF_SPAN) * (step / 8 - HALF_SPAN) - SPAN_OFFSET + PARABOLA_ROUND);
    return result;
  endfunction

endpackage
