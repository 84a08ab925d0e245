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

  // ---------------------------------------------------------------- offset loop
  localparam int     TRIM_WIDTH   = 6;
  localparam int     TRIM_MIDDLE  = 32;
  localparam int     TRIM_TOP     = 63;
  localparam int     OFFSET_FAST  = 8;                // signs a trim step, offset loop alone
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

  // ---------------------------------------------------------------- gain rescale
  localparam int     RESCALE_BITS  = 48;              // dividend width, one bit a cycle

endpackage
