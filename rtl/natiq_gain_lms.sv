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
  input  logic signed [5:0]     weight,         // sign less its expected part, sixteenths
  input  logic [12:0]           edge_residue,   // acc behind the edge that sign belongs to
  input  logic [12:0]           twice_mean,     // twice the mean of the residues the channel visits
  input  logic [4:0]            step_shift,     // mu = 2^-step_shift
  input  logic [15:0]           preset,         // code LSBs per VCO period, 8 fraction bits
  input  logic                  load,
  input  logic                  rescale,        // start g = g * from / to
  input  logic [11:0]           from_channel,
  input  logic [11:0]           to_channel,
  output logic [GAIN_WIDTH-1:0] gain,           // g * MODULUS * 2^16
  output logic                  busy,
  output logic                  at_limit
);

  // ---------------------------------------------------------------- preset
  // preset * MODULUS * 2^8 is preset * 3 << 19, clamped below 128 LSB.
  logic [GAIN_WIDTH-1:0] preset_gain;

  assign preset_gain = preset[15] ? GAIN_WIDTH'(GAIN_LIMIT)
                                  : (GAIN_WIDTH'(preset) * GAIN_WIDTH'(3)) << 19;

  // ---------------------------------------------------------------- update
  // (2 mean - 2a) << 15 is (r - mean r) * MODULUS * 2^16 with r = (MODULUS - a) / MODULUS.
  // The mean is a half-integer for an odd step.
  logic signed [33:0] offset;
  logic signed [39:0] product;
  logic signed [39:0] delta;
  logic signed [40:0] next;

  assign offset  = (34'(twice_mean) - (34'(edge_residue) << 1)) <<< 15;
  assign product = 40'(offset) * 40'(weight);
  assign delta   = product >>> (WEIGHT_SHIFT + step_shift);
  assign next    = 41'(gain) + 41'(delta);

  // ---------------------------------------------------------------- rescale
  // The gain is held per reference period, G = N g, across a channel write: the
  // dividend g * from + to / 2 is divided by the new channel, one bit a cycle.
  logic [RESCALE_BITS-1:0] dividend;
  logic [12:0]             remainder;
  logic [11:0]             divisor;
  logic [5:0]              count;
  logic [12:0]             trial;
  logic                    fits;

  assign trial = {remainder[11:0], dividend[RESCALE_BITS-1]};
  assign fits  = trial >= 13'(divisor);

  always_ff @(posedge clk) begin
    if (rst) begin
      gain      <= preset_gain;
      busy      <= 1'b0;
      dividend  <= '0;
      remainder <= '0;
      divisor   <= '0;
      count     <= '0;
    end else if (load) begin
      gain <= preset_gain;
      busy <= 1'b0;
    end else if (rescale && to_channel != 12'd0) begin
      busy      <= 1'b1;
      dividend  <= RESCALE_BITS'(gain) * RESCALE_BITS'(from_channel) + RESCALE_BITS'(to_channel >> 1);
      remainder <= '0;
      divisor   <= to_channel;
      count     <= 6'(RESCALE_BITS);
    end else if (busy) begin
      remainder <= fits ? trial - 13'(divisor) : trial;
      dividend  <= {dividend[RESCALE_BITS-2:0], fits};
      count     <= count - 6'd1;
      if (count == 6'd1) begin
        busy <= 1'b0;
        gain <= {dividend[RESCALE_BITS-2:0], fits} > RESCALE_BITS'(GAIN_LIMIT)
                ? GAIN_WIDTH'(GAIN_LIMIT) : GAIN_WIDTH'({dividend[RESCALE_BITS-2:0], fits});
      end
    end else if (enable) begin
      if (next < 0)
        gain <= '0;
      else if (next > 41'(GAIN_LIMIT))
        gain <= GAIN_WIDTH'(GAIN_LIMIT);
      else
        gain <= next[GAIN_WIDTH-1:0];
    end
  end

  assign at_limit = (gain == '0) || (gain == GAIN_WIDTH'(GAIN_LIMIT));

endmodule
