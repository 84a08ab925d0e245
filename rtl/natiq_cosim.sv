// ---------------------------------------------------------------------------
// natiq_cosim.sv  loop logic wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
// ivlng advances Icarus in whole time units, so a coarser unit would move output edges.
`timescale 1ps/1ps

// vlnggen reorders ports, so each direction is one vector of at most 32 bits, MSB first:
//   control  clk rst sign
//   analog   code6..code0 d3..d0 band3..band0 icode4..icode0 preset1 preset0 trim3..trim0
module natiq_cosim (
  input  logic [2:0]  control,
  output logic [25:0] analog
);

  // ---------------------------------------------------------------- settings
  // Set by plusargs in the model's sim_args, for example "+channel=2402" "+gain=111.0".
  int  channel       = 2441;
  real gain_value    = 111.0;
  int  bow_value     = 0;
  int  mu            = 6;
  int  lms           = 1;
  int  band_value    = 8;
  int  icode_value   = 16;
  int  preset_value  = 2;
  int  trim_value    = 8;

  logic [15:0] gain_preset;

  initial begin
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("gain=%f", gain_value));
    void'($value$plusargs("bow=%d", bow_value));
    void'($value$plusargs("mu=%d", mu));
    void'($value$plusargs("lms=%d", lms));
    void'($value$plusargs("band=%d", band_value));
    void'($value$plusargs("icode=%d", icode_value));
    void'($value$plusargs("preset=%d", preset_value));
    void'($value$plusargs("trim=%d", trim_value));
    gain_preset = 16'($rtoi(gain_value * 256.0 + 0.5));
    $display("natiq_cosim channel %0d gain %0.4f mu %0d lms %0d band %0d icode %0d preset %0d trim %0d",
             channel, gain_value, mu, lms, band_value, icode_value, preset_value, trim_value);
  end

  // ---------------------------------------------------------------- logic
  logic [6:0] code;
  logic [3:0] ratio;
  logic [3:0] band;
  logic [4:0] icode;
  logic [1:0] preset;
  logic [3:0] trim;

  natiq_loop_logic logic_core (
    .clk           (control[2]),
    .rst           (control[1]),
    .channel       (12'(channel)),
    .gain_preset   (gain_preset),
    .bow           (24'(bow_value)),
    .step_shift    (5'(mu)),
    .lms_enable    (lms != 0),
    .band_preset   (4'(band_value)),
    .icode_preset  (5'(icode_value)),
    .filter_preset (2'(preset_value)),
    .trim_preset   (4'(trim_value)),
    .sign          (control[0]),
    .code          (code),
    .ratio         (ratio),
    .band          (band),
    .icode         (icode),
    .preset        (preset),
    .trim          (trim),
    .gain          (),
    .gain_stuck    ()
  );

  // Until the reference has clocked the logic in reset, its registers are unknown to Icarus. The
  // outputs then show the reset state, as they would after a long reset.
  logic clocked = 1'b0;

  always @(negedge control[2])
    if (control[1]) clocked <= 1'b1;

  logic [8:0] preset_whole;
  logic [6:0] reset_code;

  assign preset_whole = 9'((17'(gain_preset) + 17'd128) >> 8);
  assign reset_code   = preset_whole > 9'd127 ? 7'd127 : preset_whole[6:0];
  assign analog = clocked ? {code, ratio, band, icode, preset, trim}
                          : {reset_code, 4'd9, 4'(band_value), 5'(icode_value), 2'(preset_value), 4'(trim_value)};
endmodule
