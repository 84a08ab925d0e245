// ---------------------------------------------------------------------------
// natiq_bow_lms.sv  sign-LMS loop on the DTC bow
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_bow_lms
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,
  input  logic                        enable,
  input  logic signed [5:0]           weight,         // sign less its expected part, sixteenths
  input  logic [12:0]                 edge_residue,
  input  logic [23:0]                 bow_mean,       // mean of (a - MODULUS/2)^2 over the channel
  input  logic [4:0]                  step_shift,     // mu = 576 * 2^-step_shift
  input  logic signed [BOW_WIDTH-1:0] preset,         // h * 2^16
  input  logic                        load,
  output logic signed [BOW_WIDTH-1:0] bow,            // h * 2^16
  output logic                        at_limit
);

  // ---------------------------------------------------------------- update
  // (a - MODULUS/2)^2 - mean is ((r - 1/2)^2 - its channel mean) * MODULUS^2.
  logic signed [13:0] centred;
  logic signed [26:0] regressor;
  logic signed [32:0] product;
  logic signed [32:0] delta;
  logic signed [33:0] next;

  assign centred   = 14'(edge_residue) - 14'(HALF_MODULUS);
  assign regressor = 27'(centred) * 27'(centred) - 27'(bow_mean);
  assign product   = 33'(regressor) * 33'(weight);
  assign delta     = product >>> (WEIGHT_SHIFT + step_shift);
  assign next      = 34'(bow) + 34'(delta);

  always_ff @(posedge clk) begin
    if (rst || load)
      bow <= preset;
    else if (enable) begin
      if (next > 34'(BOW_LIMIT))
        bow <= BOW_WIDTH'(BOW_LIMIT);
      else if (next < -34'(BOW_LIMIT))
        bow <= -BOW_WIDTH'(BOW_LIMIT);
      else
        bow <= next[BOW_WIDTH-1:0];
    end
  end

  assign at_limit = (bow == BOW_WIDTH'(BOW_LIMIT)) || (bow == -BOW_WIDTH'(BOW_LIMIT));

endmodule
