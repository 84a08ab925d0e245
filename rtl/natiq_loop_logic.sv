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
  input  channel_t                    constants,      // of channel, from natiq_channel
  input  logic                        channel_load,   // new channel: rescale the gain
  input  logic [15:0]                 gain_preset,    // g * 1024 / 3
  input  logic                        gain_load,
  input  logic signed [15:0]          bow_preset,     // h * 2048 / 9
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
  output logic                        sign_seen,      // registered on arrival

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
  // The gain is rescaled from the channel it was learnt at.
  logic [11:0] learnt_channel;
  logic        integer_channel;

  always_ff @(posedge clk) begin
    if (rst || channel_load)
      learnt_channel <= channel;
  end

  assign integer_channel = constants.step == '0;

  // ---------------------------------------------------------------- sign
  // The sampling flop's output is taken into a register first, so no path starts at the
  // detector's input delay.
  always_ff @(posedge clk) begin
    if (rst)
      sign_seen <= 1'b0;
    else
      sign_seen <= sign;
  end

  // ---------------------------------------------------------------- accumulator
  logic [12:0] residue;
  logic [12:0] ahead;

  natiq_accumulator accumulator (
    .clk          (clk),
    .rst          (rst),
    .count_mode   (count_mode),
    .channel_load (channel_load),
    .quotient     (constants.quotient),
    .step         (constants.step),
    .residue      (residue),
    .ahead        (ahead),
    .ratio        (ratio)
  );

  // ---------------------------------------------------------------- DTC code
  // The cleared accumulator asks for g LSBs at the first edges, so the code resets to the
  // preset gain rounded, and the loop sees no jump when the reset is released.
  logic [17:0] preset_triple;
  logic [7:0]  preset_whole;
  logic [6:0]  reset_code;
  logic [10:0]        code_span;
  logic signed [18:0] code_parabola;
  logic [4:0]         edge_expected;

  assign preset_triple = (18'(gain_preset) << 1) + 18'(gain_preset);
  assign preset_whole  = 8'((preset_triple + 18'd512) >> 10);
  assign reset_code    = preset_whole > 8'd127 ? 7'd127 : preset_whole[6:0];

  natiq_dtc_code dtc_code (
    .clk            (clk),
    .rst            (rst),
    .hold           (count_mode),
    .reset_code     (reset_code),
    .first_span     (constants.first_span),
    .first_parabola (constants.first_parabola),
    .ahead          (ahead),
    .gain           (gain[GAIN_WIDTH-1:SLICE]),
    .bow            (bow[BOW_WIDTH-1:SLICE]),
    .gain_preset    (gain_preset),
    .bow_preset     (bow_preset),
    .code           (code),
    .code_span      (code_span),
    .code_parabola  (code_parabola),
    .edge_expected  (edge_expected)
  );

  // ---------------------------------------------------------------- sign weight
  // The code's shaped step alone sets most signs, and where the ideal code's fraction drifts
  // slowly across the channel its sign follows the residue. Near balance the loops take the
  // sign less the part that the step explains. The offset loop alone and the coarse gain
  // take the bare sign, which acquires faster. Both weights are formed a cycle early.
  logic signed [5:0] weight_high;
  logic signed [5:0] weight_low;
  logic signed [5:0] weight;
  logic signed [5:0] plain;
  logic signed [5:0] trim_weight;

  always_ff @(posedge clk) begin
    if (rst) begin
      weight_high <= 6'sd8;
      weight_low  <= -6'sd8;
    end else begin
      weight_high <= 6'sd16 - signed'({1'b0, edge_expected});
      weight_low  <= -signed'({1'b0, edge_expected});
    end
  end

  assign weight = sign_seen ? weight_high : weight_low;
  assign plain  = sign_seen ? 6'sd8 : -6'sd8;

  // ---------------------------------------------------------------- LOCKED order
  // The offset loop runs alone for settle_cycles, then slowly under the gain and
  // bow loops, which are gated while the sign is unbalanced.
  logic [15:0] settled;
  logic        settle_done;
  logic        gain_busy;

  // settle_done is settled >= settle_cycles, kept in a register of its own because every
  // loop's step reads it.
  always_ff @(posedge clk) begin
    if (rst || !locked) begin
      settled     <= '0;
      settle_done <= settle_cycles == '0;
    end else if (!settle_done) begin
      settled     <= settled + 16'd1;
      settle_done <= 17'(settled) + 17'd1 >= 17'(settle_cycles);
    end
  end

  assign trim_weight = settle_done ? weight : plain;
  assign lms_running = locked && lms_enable && settle_done && sign_balanced && !integer_channel && !gain_busy;

  // ---------------------------------------------------------------- gear
  // After a reset or a gain load the gain loop takes its acquisition step in windows of
  // coarse_cycles updates. A window whose gain updates went up and
  // down about equally (net under a quarter of the window) shifts it to its fine step,
  // which keeps the gain's dither well under the hop's 1 kHz. The bow loop holds until
  // then, because a gain still far off reads as a bow that takes thousands of cycles to
  // shed. It then runs one window at its acquisition step and goes on at its fine step. The
  // gear holds across a channel write and a relock, because the rescale keeps g per reference
  // period, and a coarse restart after a hop moved the 1 us mean frequency by up to 1.1 kHz.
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

  // A weight is never zero and has the sign of the sign.
  assign tally_next = toward == '0 ? tally
                    : (sign_seen == (toward > 0)) ? tally + 13'sd1 : tally - 13'sd1;
  assign tally_size = tally_next < 0 ? 13'(-tally_next) : 13'(tally_next);
  assign window_done = (updates == coarse_cycles - 12'd1);

  always_ff @(posedge clk) begin
    if (rst || gain_load) begin
      updates    <= '0;
      tally      <= '0;
      geared     <= 1'b0;
      bow_geared <= 1'b0;
    end else if (!locked) begin
      updates <= '0;
      tally   <= '0;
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

  assign gain_step = geared ? gain_fine_shift : gain_shift;
  assign bow_step  = bow_geared ? bow_fine_shift : bow_shift;

  natiq_sign_monitor sign_monitor (
    .clk       (clk),
    .rst       (rst),
    .enable    (locked),
    .sign      (sign_seen),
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
    .geared       (geared),
    .sign         (sign_seen),
    .expected     (edge_expected),
    .code_span    (code_span),
    .twice_mean   (constants.twice_mean),
    .step_shift   (gain_step),
    .preset       (gain_preset),
    .load         (gain_load),
    .rescale      (channel_load && channel != learnt_channel),
    .from_channel (learnt_channel),
    .to_channel   (channel),
    .gain         (gain),
    .toward       (toward),
    .busy         (gain_busy),
    .at_limit     (gain_limit)
  );

  natiq_bow_lms bow_lms (
    .clk          (clk),
    .rst          (rst),
    .enable        (lms_running && geared),
    .sign          (sign_seen),
    .expected      (edge_expected),
    .code_parabola (code_parabola),
    .spread        (constants.spread),
    .step_shift   (bow_step),
    .preset       (bow_preset),
    .load         (bow_load),
    .bow          (bow),
    .at_limit     (bow_limit)
  );

endmodule
