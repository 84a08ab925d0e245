// ---------------------------------------------------------------------------
// natiq_sign_monitor.sv  running sign balance and one-sided runs
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_sign_monitor
  import natiq_pkg::*;
(
  input  logic clk,
  input  logic rst,
  input  logic enable,
  input  logic sign,
  output logic balanced,
  output logic one_sided
);

  // ---------------------------------------------------------------- running average
  logic signed [15:0] average;
  logic signed [15:0] magnitude;

  always_ff @(posedge clk) begin
    if (rst || !enable)
      average <= '0;
    else
      average <= average - (average >>> BALANCE_SHIFT)
                 + (sign ? 16'sd0 + 16'(BALANCE_STEP) : 16'sd0 - 16'(BALANCE_STEP));
  end

  assign magnitude = average < 0 ? -average : average;
  assign balanced  = magnitude < 16'(BALANCE_LIMIT);

  // ---------------------------------------------------------------- one-sided run
  // A dead sampling flop, or an offset beyond the trim, gives one sign for ever,
  // which the 1 ns window flop cannot see.
  logic        last_sign;
  logic [11:0] run_length;

  always_ff @(posedge clk) begin
    if (rst || !enable) begin
      last_sign  <= 1'b0;
      run_length <= '0;
      one_sided  <= 1'b0;
    end else begin
      last_sign <= sign;
      if (sign != last_sign) begin
        run_length <= '0;
        one_sided  <= 1'b0;
      end else if (run_length != 12'(STUCK_LIMIT - 1))
        run_length <= run_length + 12'd1;
      else
        one_sided <= 1'b1;
    end
  end

endmodule
