// ---------------------------------------------------------------------------
// natiq_logic.sv  synthesizer logic top
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_logic
  import natiq_pkg::*;
(
  input  logic        clk,
  input  logic        rst,

  // register bus
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // detector side
  input  logic        sign,
  input  logic        wide,

  // analog controls
  output logic        enable,
  output logic        divider_restart,
  output logic [6:0]  code,
  output logic [3:0]  ratio,
  output logic [3:0]  band,
  output logic [4:0]  icode,
  output logic [1:0]  preset,
  output logic [5:0]  trim,
  output logic [2:0]  state
);

  // ---------------------------------------------------------------- registers
  logic                        enable_bit;
  logic                        lms_enable;
  logic                        offset_enable;
  logic                        band_override;
  logic                        icode_override;
  logic [11:0]                 channel;
  logic [5:0]                  fine;
  logic                        channel_written;
  logic [3:0]                  band_value;
  logic [4:0]                  icode_value;
  logic [15:0]                 gain_preset;
  logic                        gain_load;
  logic [4:0]                  gain_shift;
  logic [4:0]                  bow_shift;
  logic [4:0]                  gain_fine_shift;
  logic [4:0]                  bow_fine_shift;
  logic [5:0]                  coarse_units;
  logic [TRIM_WIDTH-1:0]       trim_preset;
  logic                        trim_load;
  logic [3:0]                  table_band;
  logic [1:0]                  table_field;
  logic [10:0]                 table_data;

  logic [2:0]                  cause;
  logic                        lost_event;
  logic                        table_valid;
  logic [GAIN_WIDTH-1:0]       gain;
  logic                        sign_seen;
  logic                        wide_seen;
  channel_t                    constants;
  logic                        channel_ready;
  logic signed [BOW_WIDTH-1:0] bow;
  logic                        gain_limit;
  logic                        bow_limit;
  logic                        trim_limit;
  logic                        one_sided;
  logic                        sign_balanced;

  natiq_registers registers (
    .clk             (clk),
    .rst             (rst),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .state           (state),
    .cause           (cause),
    .lost_event      (lost_event),
    .table_valid     (table_valid),
    .band_now        (band),
    .icode_now       (icode),
    .gain_now        (gain),
    .bow_now         (bow),
    .trim_now        (trim),
    .table_data      (table_data),
    .gain_limit      (gain_limit),
    .bow_limit       (bow_limit),
    .trim_limit      (trim_limit),
    .one_sided       (one_sided),
    .sign_balanced   (sign_balanced),
    .enable          (enable_bit),
    .lms_enable      (lms_enable),
    .offset_enable   (offset_enable),
    .band_override   (band_override),
    .icode_override  (icode_override),
    .channel         (channel),
    .fine            (fine),
    .channel_written (channel_written),
    .band_value      (band_value),
    .icode_value     (icode_value),
    .gain_preset     (gain_preset),
    .gain_load       (gain_load),
    .gain_shift      (gain_shift),
    .bow_shift       (bow_shift),
    .gain_fine_shift (gain_fine_shift),
    .bow_fine_shift  (bow_fine_shift),
    .coarse_units    (coarse_units),
    .trim_preset     (trim_preset),
    .trim_load       (trim_load),
    .table_band      (table_band),
    .table_field     (table_field)
  );

  // ---------------------------------------------------------------- sequencer
  logic       cal_start;
  logic       cal_done;
  logic       cal_fail;
  logic [2:0] cal_cause;
  logic       search_start;
  logic       search_done;
  logic       search_fail;
  logic [2:0] search_cause;
  logic       quiet;
  logic       timeout;
  logic       lost;

  natiq_sequencer sequencer (
    .clk             (clk),
    .rst             (rst),
    .enable          (enable_bit),
    .channel_written (channel_written),
    .channel_ready   (channel_ready),
    .band_override   (band_override),
    .table_valid     (table_valid),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .cal_cause       (cal_cause),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .search_cause    (search_cause),
    .quiet           (quiet),
    .timeout         (timeout),
    .lost            (lost),
    .state           (state),
    .cause           (cause),
    .cal_start       (cal_start),
    .search_start    (search_start),
    .lost_event      (lost_event)
  );

  // Icarus 13 does not resolve a wildcard-imported name that is first used in a port
  // connection, so the state decode is named here.
  logic in_cal;
  logic in_acquire;
  logic in_locked;
  logic closed;

  assign in_cal     = state == CAL;
  assign in_acquire = state == ACQUIRE;
  assign in_locked  = state == LOCKED;
  assign closed     = state == CLOSE || in_acquire || in_locked;

  // ---------------------------------------------------------------- counts
  logic        cal_count_start;
  logic        search_count_start;
  logic        count_done;
  logic [10:0] count_value;

  natiq_beat_counter beat_counter (
    .clk    (clk),
    .rst    (rst),
    .start  (cal_count_start || search_count_start),
    .length (in_cal ? 11'(CAL_CYCLES) : 11'(SEARCH_CYCLES)),
    .sign   (sign_seen),
    .busy   (),
    .done   (count_done),
    .count  (count_value)
  );

  logic [3:0]        cal_band;
  logic [1:0]        cal_preset;
  logic [15:0][10:0] low;
  logic [15:0][10:0] high;
  logic [15:0][4:0]  table_icode;

  natiq_calibration calibration (
    .clk         (clk),
    .rst         (rst),
    .start       (cal_start),
    .count_done  (count_done),
    .count_value (count_value),
    .count_start (cal_count_start),
    .band        (cal_band),
    .preset      (cal_preset),
    .done        (cal_done),
    .fail        (cal_fail),
    .cause       (cal_cause),
    .valid       (table_valid),
    .low         (low),
    .high        (high),
    .icode       (table_icode)
  );

  logic [3:0] search_band;

  natiq_band_search band_search (
    .clk         (clk),
    .rst         (rst),
    .start       (search_start),
    .channel     (channel),
    .low         (low),
    .high        (high),
    .count_done  (count_done),
    .count_value (count_value),
    .count_start (search_count_start),
    .band        (search_band),
    .done        (search_done),
    .fail        (search_fail),
    .cause       (search_cause)
  );

  assign table_data = table_field == 2'd0 ? low[table_band]
                    : table_field == 2'd1 ? high[table_band]
                    : table_field == 2'd2 ? 11'(table_icode[table_band]) : 11'd0;

  // ---------------------------------------------------------------- lock
  // The window flop is taken into a register first, as the sign is in the loop core.
  always_ff @(posedge clk) begin
    if (rst)
      wide_seen <= 1'b0;
    else
      wide_seen <= wide;
  end

  natiq_lock_detect lock_detect (
    .clk     (clk),
    .rst     (rst),
    .acquire (in_acquire),
    .locked  (in_locked),
    .wide    (wide_seen),
    .quiet   (quiet),
    .timeout (timeout),
    .lost    (lost)
  );

  // ---------------------------------------------------------------- channel constants
  natiq_channel channel_unit (
    .clk       (clk),
    .rst       (rst),
    .load      (channel_written),
    .channel   (channel),
    .fine      (fine),
    .constants (constants),
    .ready     (channel_ready)
  );

  // ---------------------------------------------------------------- loop core
  natiq_loop_logic loop_core (
    .clk             (clk),
    .rst             (rst),
    .channel         (channel),
    .constants       (constants),
    .channel_load    (channel_written),
    .gain_preset     (gain_preset),
    .gain_load       (gain_load),
    .bow_preset      ('0),
    .bow_load        (1'b0),
    .trim_preset     (trim_preset),
    .trim_load       (trim_load),
    .gain_shift      (gain_shift),
    .bow_shift       (bow_shift),
    .gain_fine_shift (gain_fine_shift),
    .bow_fine_shift  (bow_fine_shift),
    .coarse_cycles   (12'(coarse_units) * 12'(COARSE_UNIT)),
    .lms_enable      (lms_enable),
    .offset_enable   (offset_enable),
    .settle_cycles   (16'(SETTLE_CYCLES)),
    .locked          (in_locked),
    .count_mode      (!closed),
    .sign            (sign),
    .sign_seen       (sign_seen),
    .code            (code),
    .ratio           (ratio),
    .trim            (trim),
    .gain            (gain),
    .bow             (bow),
    .lms_running     (),
    .gain_limit      (gain_limit),
    .bow_limit       (bow_limit),
    .trim_limit      (trim_limit),
    .sign_balanced   (sign_balanced),
    .one_sided       (one_sided)
  );

  // ---------------------------------------------------------------- analog controls
  // Registered, so the decode of the state never glitches into the analog blocks.
  logic [3:0] loop_band;

  assign loop_band = band_override ? band_value : search_band;

  always_ff @(posedge clk) begin
    if (rst) begin
      enable          <= 1'b0;
      divider_restart <= 1'b0;
      band            <= 4'd8;
      icode           <= '0;
      preset          <= PRESET_HALF;
    end else begin
      enable          <= state != OFF;
      divider_restart <= state == CLOSE;
      band            <= in_cal ? cal_band : loop_band;
      icode           <= !closed ? 5'd0 : icode_override ? icode_value : table_icode[loop_band];
      preset          <= in_cal ? cal_preset : closed ? PRESET_OFF : PRESET_HALF;
    end
  end

endmodule
