// ---------------------------------------------------------------------------
// natiq_offset_loop.sv  sampling flop trim from the sign balance
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_offset_loop
  import natiq_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  enable,
  input  logic                  slow,           // under the LMS loops
  input  logic signed [5:0]     weight,         // sign less its expected part, sixteenths
  input  logic [TRIM_WIDTH-1:0] preset,
  input  logic                  load,
  output logic [TRIM_WIDTH-1:0] trim,           // changes on the falling edge
  output logic                  at_limit
);

  // ---------------------------------------------------------------- sign count
  // An up/down count of the weighted sign moves the trim one step at +-limit signs and
  // restarts. A higher trim delays the flop's reference side, so a high count raises it.
  logic signed [11:0]    count;
  logic signed [11:0]    tally;
  logic signed [11:0]    limit;
  logic [TRIM_WIDTH-1:0] trim_next;

  assign tally = count + 12'(weight);
  assign limit = slow ? 12'(OFFSET_SLOW << WEIGHT_SHIFT) : 12'(OFFSET_FAST << WEIGHT_SHIFT);

  always_ff @(posedge clk) begin
    if (rst || load) begin
      count     <= '0;
      trim_next <= preset;
    end else if (enable) begin
      if (tally >= limit) begin
        count <= '0;
        if (trim_next != TRIM_WIDTH'(TRIM_TOP))
          trim_next <= trim_next + 1'b1;
      end else if (tally <= -limit) begin
        count <= '0;
        if (trim_next != '0)
          trim_next <= trim_next - 1'b1;
      end else
        count <= tally;
    end
  end

  // ---------------------------------------------------------------- falling edge
  // The trim stage carries the reference edge just after the rising edge, so the
  // trim changes half a period later, as the DTC code does.
  always_ff @(negedge clk) begin
    if (rst)
      trim <= preset;
    else
      trim <= trim_next;
  end

  assign at_limit = (trim_next == '0) || (trim_next == TRIM_WIDTH'(TRIM_TOP));

endmodule
