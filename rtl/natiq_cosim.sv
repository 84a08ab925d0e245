// ---------------------------------------------------------------------------
// natiq_cosim.sv  loop logic wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
// ivlng advances Icarus in whole time units, so a coarser unit would move output edges.
`timescale 1ps/1ps

// vlnggen reorders ports, so each direction is one vector of at most 32 bits, MSB first:
//   control  clk rst sign
//   analog   code6..code0 d3..d0 band3..band0 icode4..icode0 preset1 preset0 trim5..trim0
// The loop bench plays CAL, SEARCH and CLOSE itself, so the core starts in LOCKED when
// rst falls.
module natiq_cosim
  import natiq_pkg::*;
(
  input  logic [2:0]  control,
  output logic [27:0] analog
);

  // ---------------------------------------------------------------- settings
  // Set by plusargs in the model's sim_args, for example "+channel=2402" "+gain=111.0".
  int  channel       = 2441;
  real gain_value    = 111.0;
  int  bow_value     = 0;
  int  mu            = GAIN_SHIFT;
  int  bow_mu        = BOW_SHIFT;
  int  fine_mu       = GAIN_FINE_SHIFT;
  int  bow_fine_mu   = BOW_FINE_SHIFT;
  int  coarse        = COARSE_UNITS * COARSE_UNIT;
  int  lms           = 1;
  int  offset        = 1;
  int  settle        = SETTLE_CYCLES;
  int  band_value    = 8;
  int  icode_value   = 16;
  int  preset_value  = 2;
  int  trim_value    = TRIM_MIDDLE;

  logic [15:0] gain_preset;
  channel_t    constants;

  initial begin
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("gain=%f", gain_value));
    void'($value$plusargs("bow=%d", bow_value));
    void'($value$plusargs("mu=%d", mu));
    void'($value$plusargs("bow_mu=%d", bow_mu));
    void'($value$plusargs("fine_mu=%d", fine_mu));
    void'($value$plusargs("bow_fine_mu=%d", bow_fine_mu));
    void'($value$plusargs("coarse=%d", coarse));
    void'($value$plusargs("lms=%d", lms));
    void'($value$plusargs("offset=%d", offset));
    void'($value$plusargs("wait=%d", settle));
    void'($value$plusargs("band=%d", band_value));
    void'($value$plusargs("icode=%d", icode_value));
    void'($value$plusargs("preset=%d", preset_value));
    void'($value$plusargs("trim=%d", trim_value));
    gain_preset = 16'($rtoi(gain_value * 1024.0 / 3.0 + 0.5));
    constants   = channel_constants(channel, 0);
    $display("natiq_cosim channel %0d gain %0.4f bow %0d mu %0d bow_mu %0d fine_mu %0d bow_fine_mu %0d coarse %0d lms %0d offset %0d wait %0d band %0d icode %0d preset %0d trim %0d",
             channel, gain_value, bow_value, mu, bow_mu, fine_mu, bow_fine_mu, coarse, lms, offset, settle, band_value, icode_value,
             preset_value, trim_value);
  end

  // ---------------------------------------------------------------- loop core
  logic       clk;
  logic       rst;
  logic [6:0] code;
  logic [3:0] ratio;
  logic [5:0] trim;

  assign clk = control[2];
  assign rst = control[1];

  natiq_loop_logic loop_core (
    .clk             (clk),
    .rst             (rst),
    .channel         (12'(channel)),
    .constants       (constants),
    .channel_load    (1'b0),
    .gain_preset     (gain_preset),
    .gain_load       (1'b0),
    .bow_preset      (16'(bow_value)),
    .bow_load        (1'b0),
    .trim_preset     (6'(trim_value)),
    .trim_load       (1'b0),
    .gain_shift      (5'(mu)),
    .bow_shift       (5'(bow_mu)),
    .gain_fine_shift (5'(fine_mu)),
    .bow_fine_shift  (5'(bow_fine_mu)),
    .coarse_cycles   (12'(coarse)),
    .lms_enable      (lms != 0),
    .offset_enable   (offset != 0),
    .settle_cycles   (16'(settle)),
    .locked          (1'b1),
    .count_mode      (1'b0),
    .sign            (control[0]),
    .sign_seen       (),
    .code            (code),
    .ratio           (ratio),
    .trim            (trim),
    .gain            (),
    .bow             (),
    .lms_running     (),
    .gain_limit      (),
    .bow_limit       (),
    .trim_limit      (),
    .sign_balanced   (),
    .one_sided       ()
  );

  // ---------------------------------------------------------------- static outputs
  logic [3:0] band;
  logic [4:0] icode;
  logic [1:0] preset;

  always_ff @(posedge clk) begin
    band   <= 4'(band_value);
    icode  <= 5'(icode_value);
    preset <= 2'(preset_value);
  end

  // Until the reference has clocked the logic in reset, its registers are unknown to Icarus. The
  // outputs then show the reset state, as they would after a long reset.
  logic clocked = 1'b0;

  always @(negedge clk)
    if (rst) clocked <= 1'b1;

  logic [7:0] preset_whole;
  logic [6:0] reset_code;

  assign preset_whole = 8'((18'(gain_preset) * 18'd3 + 18'd512) >> 10);
  assign reset_code   = preset_whole > 8'd127 ? 7'd127 : preset_whole[6:0];
  assign analog = clocked ? {code, ratio, band, icode, preset, trim}
                          : {reset_code, 4'd9, 4'(band_value), 5'(icode_value), 2'(preset_value), 6'(trim_value)};
endmodule
