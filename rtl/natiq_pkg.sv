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

  // ---------------------------------------------------------------- fixed point
  // The gain register holds g * MODULUS * 2^16, so the code sum and the LMS step
  // are both exact integers and no division by 3 is needed anywhere.
  localparam int     GAIN_WIDTH   = 36;
  localparam longint GAIN_LIMIT   = 64'd51539607551;  // 128 * MODULUS * 2^16 - 1
  localparam int     BOW_WIDTH    = 24;               // signed, code LSB * 2^16
  localparam int     BOW_LIMIT    = 8388607;          // 2^23 - 1, about 128 LSB
  localparam int     SUM_WIDTH    = 52;
  localparam int     UNIT_SHIFT   = 38;               // MODULUS^2 * 2^16 = 9 * 2^38
  localparam longint BOW_OFFSET   = 64'd3145728;      // MODULUS^2 / 12
  localparam longint STEP_LIMIT   = 64'd135 << 34;    // 15/16 LSB, largest step of the shaped error
  localparam longint ERROR_BOUND  = 64'd45 << 35;     // 5/8 LSB, running error
  localparam int     EXPECT_SHIFT = 36;               // step to sixteenths of a sign, 36 a code LSB
  localparam int     EXPECT_MIDDLE = 8;
  localparam int     EXPECT_LOW   = 2;
  localparam int     EXPECT_HIGH  = 14;
  localparam int     WEIGHT_SHIFT = 3;                // a sign without a shaped step weighs 8, one step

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
  localparam int     RESCALE_BITS  = 48;              // dividend width, one bit a cycle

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

endpackage
