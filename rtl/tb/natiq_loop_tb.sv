// ---------------------------------------------------------------------------
// natiq_loop_tb.sv  self-checking testbench of the loop logic
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_loop_tb;
  import natiq_pkg::*;

  // ---------------------------------------------------------------- settings
  localparam int  PERIOD      = 10417;      // simulated clock only, the loop model keeps exact time
  localparam int  SIGN_DELAY  = 300;
  localparam real REFERENCE_PS = 1.0e6 / 96.0;

  string mode        = "loop";
  string vector_file = "";
  string trace_file  = "";
  int    channel     = 2402;
  int    fine        = 0;                    // FINE word, held across a hop
  int    gain_word   = 37888;               // 111.0 as g * 1024 / 3
  int    bow_value   = 0;                    // h * 2048 / 9
  int    mu          = 6;
  int    mu_final    = -1;                   // smaller step from cycle gear on
  int    fine_mu     = GAIN_FINE_SHIFT;
  int    bow_mu      = BOW_SHIFT;
  int    bow_fine_mu = BOW_FINE_SHIFT;
  int    coarse      = COARSE_UNITS * COARSE_UNIT;
  int    gear        = 0;
  int    hop_channel = 0;                    // channel written at cycle hop_cycle
  int    hop_cycle   = -1;
  int    cycles      = 6000;
  int    window      = 1000;
  int    stuck_value = -1;                   // -1: the flop works
  int    expect_hold = 0;
  int    settle      = SETTLE_CYCLES;
  int    offset_on   = 1;
  int    trim_start  = TRIM_MIDDLE;
  real   offset_ps   = 0.0;                  // static offset at the sampling flop
  real   trim_ps     = 1.0;
  real   lsb_ps      = 3.75;
  real   phase_gain  = 1.0 / 64.0;
  real   jitter_ps   = 0.0;
  int    seed        = 1;

  // ---------------------------------------------------------------- device under test
  logic                  clk = 1'b0;
  logic                  rst = 1'b1;
  logic                  sign = 1'b0;
  logic                  channel_load = 1'b0;
  channel_t              constants    = channel_constants(2402, 0);
  logic [6:0]                  code;
  logic [3:0]                  ratio;
  logic [TRIM_WIDTH-1:0]       trim;
  logic [GAIN_WIDTH-1:0]       gain;
  logic signed [BOW_WIDTH-1:0] bow;
  logic                        lms_running;
  logic                        gain_limit;
  logic                        bow_limit;
  logic                        trim_limit;
  logic                        sign_balanced;
  logic                        gain_stuck;

  natiq_loop_logic dut (
    .clk             (clk),
    .rst             (rst),
    .channel         (12'(channel)),
    .constants       (constants),
    .channel_load    (channel_load),
    .gain_preset     (16'(gain_word)),
    .gain_load       (1'b0),
    .bow_preset      (16'(bow_value)),
    .bow_load        (1'b0),
    .trim_preset     (TRIM_WIDTH'(trim_start)),
    .trim_load       (1'b0),
    .gain_shift      (5'(mu)),
    .bow_shift       (5'(bow_mu)),
    .gain_fine_shift (5'(fine_mu)),
    .bow_fine_shift  (5'(bow_fine_mu)),
    .coarse_cycles   (12'(coarse)),
    .lms_enable      (1'b1),
    .offset_enable   (offset_on != 0),
    .settle_cycles   (16'(settle)),
    .locked          (1'b1),
    .count_mode      (1'b0),
    .sign            (sign),
    .code            (code),
    .ratio           (ratio),
    .trim            (trim),
    .gain            (gain),
    .bow             (bow),
    .lms_running     (lms_running),
    .gain_limit      (gain_limit),
    .bow_limit       (bow_limit),
    .trim_limit      (trim_limit),
    .sign_balanced   (sign_balanced),
    .one_sided       (gain_stuck)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- bench state
  int  failures   = 0;
  int  unknowns   = 0;
  int  vectors    = 0;
  int  trace      = 0;
  real divider_ps;
  real vco_ps;
  real residual;
  real low_lsb    = 1.0e9;
  real high_lsb   = -1.0e9;

  function automatic real gain_lsb(input logic [GAIN_WIDTH-1:0] value);
    return real'(value) * 3.0 / 16777216.0;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %s", message);
  endtask

  // ---------------------------------------------------------------- one cycle
  task automatic check_cycle(input int index);
    int   expected_sign, expected_ratio, expected_code, expected_trim, expected_bow, found;
    logic [GAIN_WIDTH-1:0] expected_gain;
    logic next_sign;
    real  noisy;

    // the smaller step takes over at the rising edge of cycle gear
    if (mu_final >= 0 && index == gear - 1) begin
      mu      = mu_final;
      fine_mu = mu_final;
    end

    // so does a channel write at cycle hop_cycle
    channel_load = (index == hop_cycle - 1);
    if (channel_load) begin
      channel   = hop_channel;
      constants = channel_constants(channel, fine);
      vco_ps    = 1.0e6 / real'(channel);
    end

    // An XOR reduction is x when any bit is x or z. Icarus 13's $isunknown can call a
    // known word unknown, so it is not used here.
    if ((^{code, ratio, trim, gain, bow, lms_running, gain_limit, bow_limit, trim_limit,
           sign_balanced, gain_stuck}) === 1'bx) begin
      unknowns++;
      fail($sformatf("cycle %0d: unknown output after reset", index));
    end

    if (mode == "vectors") begin
      found = $fscanf(vectors, "%d %d %d %h %d %d\n", expected_sign, expected_ratio, expected_code,
                      expected_gain, expected_trim, expected_bow);
      if (found != 6) begin
        fail($sformatf("cycle %0d: vector file ended", index));
        return;
      end
      if (ratio !== 4'(expected_ratio) || code !== 7'(expected_code) || gain !== expected_gain
          || trim !== TRIM_WIDTH'(expected_trim) || bow !== BOW_WIDTH'(expected_bow))
        fail($sformatf("cycle %0d: ratio %0d code %0d gain %h trim %0d bow %0d, golden %0d %0d %h %0d %0d",
                       index, ratio, code, gain, trim, bow, expected_ratio, expected_code, expected_gain,
                       expected_trim, expected_bow));
      next_sign = expected_sign[0];
    end else begin
      // Divider edge j ends a cycle of the ratio loaded at edge j - 1, and the
      // reference edge is delayed by code LSBs.
      residual  = divider_ps - real'(code) * lsb_ps;
      noisy     = residual + offset_ps - real'(int'(trim) - TRIM_MIDDLE) * trim_ps
                  + jitter_ps * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
      next_sign = stuck_value < 0 ? noisy > 0.0 : stuck_value[0];
      divider_ps += real'(RATIO_BASE + ratio) * vco_ps - REFERENCE_PS - phase_gain * residual;
      if (index >= cycles - window) begin
        if (residual / lsb_ps < low_lsb)  low_lsb  = residual / lsb_ps;
        if (residual / lsb_ps > high_lsb) high_lsb = residual / lsb_ps;
      end
    end

    if (trace != 0)
      $fdisplay(trace, "%0d %0d %0d %h %0d %0d %.6f", next_sign, ratio, code, gain, trim, bow, residual);
    #(SIGN_DELAY) sign = next_sign;
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    real   target, found_gain, error_percent, spread;
    string verdict;
    string reasons;

    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("vectors=%s", vector_file));
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("channel=%d", channel));
    void'($value$plusargs("gain=%d", gain_word));
    void'($value$plusargs("bow=%d", bow_value));
    void'($value$plusargs("mu=%d", mu));
    void'($value$plusargs("mu_final=%d", mu_final));
    void'($value$plusargs("gear=%d", gear));
    void'($value$plusargs("fine_mu=%d", fine_mu));
    void'($value$plusargs("bow_mu=%d", bow_mu));
    void'($value$plusargs("bow_fine_mu=%d", bow_fine_mu));
    void'($value$plusargs("coarse=%d", coarse));
    void'($value$plusargs("hop=%d", hop_channel));
    void'($value$plusargs("fine=%d", fine));
    void'($value$plusargs("hop_cycle=%d", hop_cycle));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("stuck=%d", stuck_value));
    void'($value$plusargs("hold=%d", expect_hold));
    void'($value$plusargs("lsb_ps=%f", lsb_ps));
    void'($value$plusargs("wait=%d", settle));
    void'($value$plusargs("offset=%d", offset_on));
    void'($value$plusargs("trim=%d", trim_start));
    void'($value$plusargs("offset_ps=%f", offset_ps));
    void'($value$plusargs("trim_ps=%f", trim_ps));
    constants  = channel_constants(channel, fine);
    vco_ps     = 1.0e6 / real'(channel);
    divider_ps = vco_ps;

    if (mode == "vectors") begin
      vectors = $fopen(vector_file, "r");
      if (vectors == 0) begin
        $display("FAIL cannot open %s", vector_file);
        $fatal(1);
      end
    end
    if (trace_file != "")
      trace = $fopen(trace_file, "w");

    // reset over four clocks, released after a falling edge
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4) rst = 1'b0;

    for (int index = 0; index < cycles; index++) begin
      @(posedge clk);
      #1 check_cycle(index);
    end

    // ---------------------------------------------------------------- verdict
    target        = vco_ps / lsb_ps;
    found_gain    = gain_lsb(gain);
    error_percent = 100.0 * (found_gain / target - 1.0);
    spread        = high_lsb - low_lsb;
    verdict       = "PASS";
    if (mode == "loop") begin
      if (expect_hold != 0) begin
        if (gain !== GAIN_WIDTH'(gain_word) << SLICE)
          fail("the gain moved at an integer channel");
        if (spread > 2.0)
          fail($sformatf("residual %.3f LSB peak to peak", spread));
      end else begin
        reasons = "";
        if (gain_stuck)
          reasons = {reasons, " sign stuck,"};
        if (spread > 2.0)
          reasons = {reasons, $sformatf(" residual %.3f LSB peak to peak,", spread)};
        if (error_percent >= 1.0 || error_percent <= -1.0)
          reasons = {reasons, $sformatf(" gain %.4f against %.4f (%.3f%%),", found_gain, target, error_percent)};
        if (reasons != "") begin
          verdict = "CALFAIL";
          $display("CALFAIL channel %0d:%s", channel, reasons.substr(0, reasons.len() - 2));
        end
      end
    end
    if (failures != 0)
      verdict = "FAIL";

    $display("RESULT mode %s channel %0d cycles %0d failures %0d unknowns %0d gain %.6f target %.6f error_percent %.4f residual_pp_lsb %.4f trim %0d stuck %0d verdict %s",
             mode, channel, cycles, failures, unknowns, found_gain, target, error_percent, spread,
             trim, gain_stuck, verdict);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

endmodule
