// ---------------------------------------------------------------------------
// natiq_reset_tb.sv  reset from every state with unknown inputs
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_reset_tb;
  import natiq_pkg::*;

  localparam int PERIOD      = 10417;
  localparam int STATE_LIMIT = 200000;        // cycles to reach a state
  localparam int RESET_HOLD  = 4;             // cycles checked in reset
  localparam int AFTER       = 64;            // cycles checked after it

  // ---------------------------------------------------------------- device under test
  logic        clk = 1'b0;
  logic        rst;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        sign;
  logic        wide;
  logic        enable;
  logic        divider_restart;
  logic [6:0]  code;
  logic [3:0]  ratio;
  logic [3:0]  band;
  logic [4:0]  icode;
  logic [1:0]  preset;
  logic [5:0]  trim;
  logic [2:0]  state;

  natiq_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- stimulus
  // Bands 22 MHz apart at 80 MHz/V, the beat against ratio 21 while the preset holds
  // vctrl, and a balanced sign with a quiet window flop once the loop is closed.
  logic driving = 1'b0;
  logic stuck   = 1'b0;
  real  phase   = 0.0;
  real  level   = 0.9;
  int   toggle  = 0;

  function automatic real frequency(input logic [3:0] band_bits, input real control);
    return 2200.0 + 22.0 * real'(band_bits) + 80.0 * (control - 0.9);
  endfunction

  always @(posedge clk) begin
    if (driving) begin
      #300;
      if (preset == PRESET_OFF) begin
        toggle++;
        sign <= stuck ? 1'b1 : toggle[0];
        wide <= 1'b0;
      end else begin
        level += ((preset == PRESET_THIRD ? 0.6 : preset == PRESET_TWO ? 1.2 : 0.9) - level) / 120.0;
        phase += (frequency(band, level) / 21.0 - 96.0) / 96.0;
        sign  <= stuck ? 1'b1 : (phase - $floor(phase)) < 0.5;
        wide  <= 1'b0;
      end
    end
  end

  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(posedge clk) #300;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk) #300;
    penable = 1'b1;
    @(posedge clk) #300;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // ---------------------------------------------------------------- checks
  int unknown = 0;
  int missed  = 0;

  function automatic int unknown_bits();
    logic [50:0] word;
    int found = 0;
    word = {prdata, pready, pslverr, enable, divider_restart, code, ratio, band, icode, preset, trim, state};
    for (int bit_index = 0; bit_index < 51; bit_index++)
      if (word[bit_index] === 1'bx || word[bit_index] === 1'bz)
        found++;
    return found;
  endfunction

  task automatic known_inputs();
    rst = 1'b1; psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    sign = 1'b0; wide = 1'b0;
  endtask

  task automatic unknown_inputs();
    psel = 1'bx; penable = 1'bx; pwrite = 1'bx; paddr = 'x; pwdata = 'x; sign = 1'bx; wide = 1'bx;
  endtask

  // Reset with every input unknown, then count unknown output bits after the first
  // whole clock and on every cycle after, in reset and once released.
  task automatic reset_and_check(input string name);
    int found, earlier;
    earlier  = unknown;
    driving  = 1'b0;
    rst      = 1'b1;
    unknown_inputs();
    @(posedge clk);
    @(negedge clk);
    for (int cycle = 0; cycle < RESET_HOLD; cycle++) begin
      #(PERIOD / 4) found = unknown_bits();
      unknown += found;
      @(negedge clk);
    end
    known_inputs();
    #(PERIOD / 4) rst = 1'b0;
    for (int cycle = 0; cycle < AFTER; cycle++) begin
      @(posedge clk) #(PERIOD / 4);
      unknown += unknown_bits();
    end
    $display("reset from %s: %0d unknown output bits", name, unknown - earlier);
  endtask

  task automatic reach(input logic [2:0] target, input logic stuck_sign);
    int cycles = 0;
    known_inputs();
    stuck = stuck_sign; phase = 0.0; level = 0.9; toggle = 0;
    repeat (4) @(posedge clk);
    #300 rst = 1'b0;
    driving = 1'b1;
    if (target != OFF)
      write(8'h00, 16'h0007);
    while (state !== target && cycles < STATE_LIMIT) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (state !== target) begin
      missed++;
      $display("state %0d not reached in %0d cycles", target, cycles);
    end
  endtask

  // ---------------------------------------------------------------- run
  string names [8] = '{"OFF", "BIAS", "CAL", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED", "FAIL"};

  initial begin
    // power-up: every register unknown, every input unknown, reset asserted
    rst = 1'b1;
    unknown_inputs();
    reset_and_check("power-up");

    for (int target = 0; target < 8; target++) begin
      reach(3'(target), target == int'(FAIL));
      reset_and_check(names[target]);
    end

    $display("RESULT reset_unknown %0d states_missed %0d", unknown, missed);
    $finish;
  end

endmodule
