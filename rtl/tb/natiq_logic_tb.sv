// ---------------------------------------------------------------------------
// natiq_logic_tb.sv  whole logic against golden-model vectors
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_logic_tb;
  import natiq_pkg::*;

  localparam int PERIOD = 10417;

  string vector_file = "";
  int    cycles      = 0;
  int    reset_cycles = 4;

  // ---------------------------------------------------------------- device under test
  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        sign = 1'b0;
  logic        wide = 1'b0;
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

  // ---------------------------------------------------------------- check
  int failures = 0;
  int vectors;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %s", message);
  endtask

  initial begin
    int found;
    int next_sign, next_wide, next_psel, next_penable, next_pwrite, next_paddr, next_pwdata;
    int want_state, want_code, want_ratio, want_band, want_icode, want_preset, want_trim;
    int want_enable, want_restart, want_prdata, want_pslverr;

    void'($value$plusargs("vectors=%s", vector_file));
    void'($value$plusargs("cycles=%d", cycles));
    vectors = $fopen(vector_file, "r");
    if (vectors == 0) begin
      $display("FAIL cannot open %s", vector_file);
      $fatal(1);
    end

    repeat (reset_cycles) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4) rst = 1'b0;

    for (int index = 0; index < cycles; index++) begin
      @(posedge clk);
      #1;
      found = $fscanf(vectors, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                      next_sign, next_wide, next_psel, next_penable, next_pwrite, next_paddr, next_pwdata,
                      want_state, want_code, want_ratio, want_band, want_icode, want_preset, want_trim,
                      want_enable, want_restart, want_prdata, want_pslverr);
      if (found != 18) begin
        fail($sformatf("cycle %0d: vector file ended", index));
        break;
      end
      if ((^{state, code, ratio, band, icode, preset, trim, enable, divider_restart, prdata, pslverr}) === 1'bx)
        fail($sformatf("cycle %0d: unknown output", index));
      if (state !== 3'(want_state) || code !== 7'(want_code) || ratio !== 4'(want_ratio)
          || band !== 4'(want_band) || icode !== 5'(want_icode) || preset !== 2'(want_preset)
          || trim !== 6'(want_trim) || enable !== 1'(want_enable) || divider_restart !== 1'(want_restart))
        fail($sformatf("cycle %0d: state %0d code %0d d %0d band %0d icode %0d preset %0d trim %0d enable %0d restart %0d, golden %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                       index, state, code, ratio, band, icode, preset, trim, enable, divider_restart,
                       want_state, want_code, want_ratio, want_band, want_icode, want_preset, want_trim,
                       want_enable, want_restart));
      if (prdata !== 16'(want_prdata) || pslverr !== 1'(want_pslverr))
        fail($sformatf("cycle %0d: prdata %h pslverr %0d at address %h, golden %h %0d", index, prdata,
                       pslverr, paddr, 16'(want_prdata), want_pslverr));

      // inputs for the next rising edge
      #299;
      sign    = next_sign[0];
      wide    = next_wide[0];
      psel    = next_psel[0];
      penable = next_penable[0];
      pwrite  = next_pwrite[0];
      paddr   = 8'(next_paddr);
      pwdata  = 16'(next_pwdata);
    end

    $display("RESULT cycles %0d failures %0d", cycles, failures);
    $finish;
  end

endmodule
