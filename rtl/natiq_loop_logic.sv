// ---------------------------------------------------------------------------
// natiq_loop_logic.sv  ratio, DTC code and gain loop at 96 MHz
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_loop_logic
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,

  // settings
  input  logic [11:0]                 channel,
  input  logic [15:0]                 gain_preset,
  input  logic signed [BOW_WIDTH-1:0] bow,
  input  logic [4:0]                  step_shift,
  input  logic                        lms_enable,
  input  logic [3:0]                  band_preset,
  input  logic [4:0]                  icode_preset,
  input  logic [1:0]                  filter_preset,
  input  logic [3:0]                  trim_preset,

  // sampling flop
  input  logic                        sign,

  // analog side
  output logic [6:0]                  code,
  output logic [3:0]                  ratio,
  output logic [3:0]                  band,
  output logic [4:0]                  icode,
  output logic [1:0]                  preset,
  output logic [3:0]                  trim,

  // status
  output logic [GAIN_WIDTH-1:0]       gain,
  output logic                        gain_stuck
);

  logic [12:0] residue;
  logic [12:0] edge_residue;
  logic        integer_channel;

  natiq_accumulator accumulator (
    .clk             (clk),
    .rst             (rst),
    .channel         (channel),
    .residue         (residue),
    .integer_channel (integer_channel),
    .ratio           (ratio)
  );

  // ---------------------------------------------------------------- reset code
  // The cleared accumulator asks for g LSBs at the first edges, so the code resets to the
  // preset gain rounded, and the loop sees no jump when the reset is released.
  logic [8:0] preset_whole;
  logic [6:0] reset_code;

  assign preset_whole = 9'((17'(gain_preset) + 17'd128) >> 8);
  assign reset_code   = preset_whole > 9'd127 ? 7'd127 : preset_whole[6:0];

  natiq_dtc_code dtc_code (
    .clk          (clk),
    .rst          (rst),
    .reset_code   (reset_code),
    .residue      (residue),
    .gain         (gain),
    .bow          (bow),
    .code         (code),
    .edge_residue (edge_residue)
  );

  natiq_gain_lms gain_lms (
    .clk          (clk),
    .rst          (rst),
    .enable       (lms_enable),
    .hold         (integer_channel),
    .sign         (sign),
    .edge_residue (edge_residue),
    .preset       (gain_preset),
    .step_shift   (step_shift),
    .gain         (gain),
    .stuck        (gain_stuck)
  );

  // ---------------------------------------------------------------- static outputs
  always_ff @(posedge clk) begin
    band   <= band_preset;
    icode  <= icode_preset;
    preset <= filter_preset;
    trim   <= trim_preset;
  end

endmodule
