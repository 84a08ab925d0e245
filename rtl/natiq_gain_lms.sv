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
  input  logic                  hold,           // integer channel
  input  logic                  sign,           // 1: divider edge after the delayed reference
  input  logic [12:0]           edge_residue,   // acc behind the edge that sign belongs to
  input  logic [15:0]           preset,         // code LSBs per VCO period, 8 fraction bits
  input  logic [4:0]            step_shift,     // mu = 2^-step_shift
  output logic [GAIN_WIDTH-1:0] gain,           // g * MODULUS * 2^16
  output logic                  stuck
);

  // ---------------------------------------------------------------- preset
  // preset * MODULUS * 2^8 is preset * 3 << 19, clamped below 128 LSB.
  logic [GAIN_WIDTH-1:0] preset_gain;

  assign preset_gain = preset[15] ? GAIN_WIDTH'(GAIN_LIMIT)
                                  : (GAIN_WIDTH'(preset) * GAIN_WIDTH'(3)) << 19;

  // ---------------------------------------------------------------- update
  // (r - 1/2) * MODULUS * 2^16 with r = (MODULUS - a) / MODULUS is (MODULUS/2 - a) << 16.
  logic signed [33:0] offset;
  logic signed [33:0] delta;
  logic signed [37:0] next;

  always_comb begin
    offset = (34'(HALF_MODULUS) - 34'(edge_residue)) <<< 16;
    delta  = offset >>> step_shift;
    if (sign)
      next = 38'(gain) + 38'(delta);
    else
      next = 38'(gain) - 38'(delta);
  end

  always_ff @(posedge clk) begin
    if (rst)
      gain <= preset_gain;
    else if (enable && !hold) begin
      if (next < 0)
        gain <= '0;
      else if (next > 38'(GAIN_LIMIT))
        gain <= GAIN_WIDTH'(GAIN_LIMIT);
      else
        gain <= next[GAIN_WIDTH-1:0];
    end
  end

  // ---------------------------------------------------------------- stuck sign
  // A dead sampling flop, or a DTC that cannot reach the divider edge, gives one sign
  // for ever, and the gain then only wanders. Flag it after STUCK_LIMIT equal signs.
  logic        last_sign;
  logic [12:0] run_length;

  always_ff @(posedge clk) begin
    if (rst) begin
      last_sign  <= 1'b0;
      run_length <= '0;
      stuck      <= 1'b0;
    end else if (enable && !hold) begin
      last_sign <= sign;
      if (sign != last_sign)
        run_length <= '0;
      else if (run_length != 13'(STUCK_LIMIT - 1))
        run_length <= run_length + 13'd1;
      else
        stuck <= 1'b1;
    end
  end

endmodule
