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
  output logic [12:0] residue,          // accumulator, 0 to MODULUS - 1
  output logic        integer_channel,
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
