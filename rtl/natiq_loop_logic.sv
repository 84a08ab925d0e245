// ---------------------------------------------------------------------------
// natiq_loop_logic.sv  accumulator, DTC code and the LOCKED loops
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_loop_logic
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,

  // settings
  input  logic [11:0]                 channel,
  input  logic [5:0]                  fine,
  input  logic                        channel_load,   // new channel: rescale the gain
  input  logic [15:0]                 gain_preset,
  input  logic                        gain_load,
  input  logic signed [BOW_WIDTH-1:0] bow_preset,
  input  logic                        bow_load,
  input  logic [TRIM_WIDTH-1:0]       trim_preset,
  input  logic                        trim_load,
  input  logic [4:0]                  gain_shift,
  input  logic [4:0]                  bow_shift,
  input  logic [4:0]                  gain_fine_shift,
  input  logic [4:0]                  bow_fine_shift,
  input  logic [11:0]                 coarse_cycles,
  input  logic                        lms_enable,
  input  logic                        offset_enable,
  input  logic [15:0]                 settle_cycles,

  // sequencer
  input  logic                        locked,         // LOCKED state
  input  logic                        count_mode,     // ratio 21, code held

  // sampling flop
  input  logic                        sign,

  // analog side
  output logic [6:0]                  code,
  output logic [3:0]                  ratio,
  output logic [TRIM_WIDTH-1:0]       trim,

  // status
  output logic [GAIN_WIDTH-1:0]       gain,
  output logic signed [BOW_WIDTH-1:0] bow,
  output logic                        lms_running,
  output logic                        gain_limit,
  output logic                        bow_limit,
  output logic                        trim_limit,
  output logic                        sign_balanced,
  output logic                        one_sided
);

  // ---------------------------------------------------------------- channel
  // The accumulator follows the register block's channel at once, and the
  // gain is rescaled from the one it was learnt at.
  logic [11:0] learnt_channel;

  always_ff @(posedge clk) begin
    if (rst || channel_load)
      learnt_channel <= channel;
  end

  // ---------------------------------------------------------------- accumulator
  logic [12:0] residue;
  logic [12:0] edge_residue;
  logic [12:0] twice_mean;
  logic [23:0] bow_mean;
  logic        integer_channel;

  natiq_accumulator accumulator (
    .clk             (clk),
    .rst             (rst),
    .channel         (channel),
    .fine            (fine),
    .count_mode      (count_mode),
    .residue         (residue),
    .integer_channel (integer_channel),
    .twice_mean      (twice_mean),
    .bow_mean        (bow_mean),
    .ratio           (ratio)
  );

  // ---------------------------------------------------------------- DTC code
  // The cleared accumulator asks for g LSBs at the first edges, so the code resets to the
  // preset gain rounded, and the loop sees no jump when the reset is released.
  logic [8:0] preset_whole;
  logic [6:0] reset_code;
  logic [4:0] edge_expected;

  assign preset_whole = 9'((17'(gain_preset) + 17'd128) >> 8);
  assign reset_code   = preset_whole > 9'd127 ? 7'd127 : preset_whole[6:0];

  natiq_dtc_code dtc_code (
    .clk          (clk),
    .rst          (rst),
    .hold         (count_mode),
    .reset_code   (reset_code),
    .residue      (residue),
    .gain         (gain),
    .bow          (bow),
    .code          (code),
    .edge_residue  (edge_residue),
    .edge_expected (edge_expected)
  );

  // ---------------------------------------------------------------- sign weight
  // The code's shaped step alone sets most signs, and where the ideal code's fraction drifts
  // slowly across the channel its sign follows the residue. Near balance the loops take the
  // sign less the part that the step explains. The offset loop alone and the coarse gain
  // take the bare sign, which acquires faster.
  logic signed [5:0] weight;
  logic signed [5:0] plain;
  logic signed [5:0] trim_weight;
  logic signed [5:0] gain_weight;

  assign weight      = (sign ? 6'sd16 : 6'sd0) - signed'({1'b0, edge_expected});
  assign plain       = sign ? 6'sd8 : -6'sd8;

  // ---------------------------------------------------------------- LOCKED order
  // The offset loop runs alone for settle_cycles, then slowly under the gain and
  // bow loops, which are gated while the sign is unbalanced.
  logic [15:0] settled;
  logic        settle_done;
  logic        gain_busy;

  always_ff @(posedge clk) begin
    if (rst || !locked)
      settled <= '0;
    else if (!settle_done)
      settled <= settled + 16'd1;
  end

  assign settle_done = (settled >= settle_cycles);
  assign trim_weight = settle_done ? weight : plain;
  assign lms_running = locked && lms_enable && settle_done && sign_balanced && !integer_channel && !gain_busy;

  // ---------------------------------------------------------------- gear
  // After the lone phase, a channel write or a gain load the gain loop takes its acquisition
  // step in windows of coarse_cycles updates. A window whose gain updates went up and
  // down about equally (net under a quarter of the window) shifts it to its fine step,
  // which keeps the gain's dither well under the hop's 1 kHz. The bow loop holds until
  // then, because a gain still far off reads as a bow that takes thousands of cycles to
  // shed. It then runs one window at its acquisition step and goes on at its fine step.
  logic [11:0]        updates;
  logic               window_done;
  logic signed [12:0] tally;
  logic signed [12:0] tally_next;
  logic [12:0]        tally_size;
  logic signed [14:0] toward;
  logic               geared;
  logic               bow_geared;
  logic [4:0]         gain_step;
  logic [4:0]         bow_step;

  assign toward     = 15'(twice_mean) - (15'(edge_residue) << 1);
  assign tally_next = toward == '0 || weight == '0 ? tally
                    : ((weight > 0) == (toward > 0)) ? tally + 13'sd1 : tally - 13'sd1;
  assign tally_size = tally_next < 0 ? 13'(-tally_next) : 13'(tally_next);
  assign window_done = (updates == coarse_cycles - 12'd1);

  always_ff @(posedge clk) begin
    if (rst || !locked || channel_load || gain_load) begin
      updates    <= '0;
      tally      <= '0;
      geared     <= 1'b0;
      bow_geared <= 1'b0;
    end else if (lms_running && !geared) begin
      if (window_done) begin
        updates <= '0;
        tally   <= '0;
        geared  <= tally_size < 13'(coarse_cycles >> 2);
      end else begin
        updates <= updates + 12'd1;
        tally   <= tally_next;
      end
    end else if (lms_running && !bow_geared) begin
      updates    <= window_done ? 12'd0 : updates + 12'd1;
      bow_geared <= window_done;
    end
  end

  assign gain_step   = geared ? gain_fine_shift : gain_shift;
  assign gain_weight = geared ? weight : plain;
  assign bow_step  = bow_geared ? bow_fine_shift : bow_shift;

  natiq_sign_monitor sign_monitor (
    .clk       (clk),
    .rst       (rst),
    .enable    (locked),
    .sign      (sign),
    .balanced  (sign_balanced),
    .one_sided (one_sided)
  );

  natiq_offset_loop offset_loop (
    .clk      (clk),
    .rst      (rst),
    .enable   (locked && offset_enable),
    .slow     (settle_done),
    .weight   (trim_weight),
    .preset   (trim_preset),
    .load     (trim_load),
    .trim     (trim),
    .at_limit (trim_limit)
  );

  natiq_gain_lms gain_lms (
    .clk          (clk),
    .rst          (rst),
    .enable       (lms_running),
    .weight       (gain_weight),
    .edge_residue (edge_residue),
    .twice_mean   (twice_mean),
    .step_shift   (gain_step),
    .preset       (gain_preset),
    .load         (gain_load),
    .rescale      (channel_load && channel != learnt_channel),
    .from_channel (learnt_channel),
    .to_channel   (channel),
    .gain         (gain),
    .busy         (gain_busy),
    .at_limit     (gain_limit)
  );

  natiq_bow_lms bow_lms (
    .clk          (clk),
    .rst          (rst),
    .enable       (lms_running && geared),
    .weight       (weight),
    .edge_residue (edge_residue),
    .bow_mean     (bow_mean),
    .step_shift   (bow_step),
    .preset       (bow_preset),
    .load         (bow_load),
    .bow          (bow),
    .at_limit     (bow_limit)
  );

endmodule
