// ---------------------------------------------------------------------------
// natiq_pkg.sv  shared constants of the loop logic
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

package natiq_pkg;

  // ---------------------------------------------------------------- frequency plan
  localparam int     MODULUS      = 6144;             // 96 x 64, a fine step of 15.625 kHz
  localparam int     HALF_MODULUS = 3072;
  localparam int     RATIO_BASE   = 16;               // N = 16 + 8 b3 + 4 b2 + 2 b1 + b0

  // ---------------------------------------------------------------- fixed point
  // The gain register holds g * MODULUS * 2^16, so the code sum and the LMS step
  // are both exact integers and no division by 3 is needed anywhere.
  localparam int     GAIN_WIDTH   = 36;
  localparam longint GAIN_LIMIT   = 64'd51539607551;  // 128 * MODULUS * 2^16 - 1
  localparam int     BOW_WIDTH    = 24;               // signed, code LSB * 2^16
  localparam int     SUM_WIDTH    = 52;
  localparam int     UNIT_SHIFT   = 38;               // MODULUS^2 * 2^16 = 9 * 2^38
  localparam longint BOW_OFFSET   = 64'd3145728;      // MODULUS^2 / 12

  // ---------------------------------------------------------------- gain loop
  localparam int     STUCK_LIMIT  = 4096;             // equal signs in a row

endpackage
