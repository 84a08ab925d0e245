// ---------------------------------------------------------------------------
// natiq_registers.sv  APB-style register block
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_registers
  import natiq_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,

  // bus
  input  logic                        psel,
  input  logic                        penable,
  input  logic                        pwrite,
  input  logic [7:0]                  paddr,
  input  logic [15:0]                 pwdata,
  output logic [15:0]                 prdata,
  output logic                        pready,
  output logic                        pslverr,

  // status
  input  logic [2:0]                  state,
  input  logic [2:0]                  cause,
  input  logic                        lost_event,
  input  logic                        table_valid,
  input  logic [3:0]                  band_now,
  input  logic [4:0]                  icode_now,
  input  logic [GAIN_WIDTH-1:0]       gain_now,
  input  logic signed [BOW_WIDTH-1:0] bow_now,
  input  logic [TRIM_WIDTH-1:0]       trim_now,
  input  logic [10:0]                 table_data,
  input  logic                        gain_limit,
  input  logic                        bow_limit,
  input  logic                        trim_limit,
  input  logic                        one_sided,
  input  logic                        sign_balanced,

  // settings
  output logic                        enable,
  output logic                        lms_enable,
  output logic                        offset_enable,
  output logic                        band_override,
  output logic                        icode_override,
  output logic [11:0]                 channel,
  output logic [5:0]                  fine,
  output logic                        channel_written,
  output logic [3:0]                  band_value,
  output logic [4:0]                  icode_value,
  output logic [15:0]                 gain_preset,
  output logic                        gain_load,
  output logic [4:0]                  gain_shift,
  output logic [4:0]                  bow_shift,
  output logic [4:0]                  gain_fine_shift,
  output logic [4:0]                  bow_fine_shift,
  output logic [5:0]                  coarse_units,
  output logic [TRIM_WIDTH-1:0]       trim_preset,
  output logic                        trim_load,
  output logic [3:0]                  table_band,
  output logic [1:0]                  table_field
);

  // ---------------------------------------------------------------- map
  localparam logic [7:0] CTRL_ADDRESS    = 8'h00;
  localparam logic [7:0] CHANNEL_ADDRESS = 8'h01;
  localparam logic [7:0] FINE_ADDRESS    = 8'h02;
  localparam logic [7:0] STATUS_ADDRESS  = 8'h03;
  localparam logic [7:0] BAND_ADDRESS    = 8'h04;
  localparam logic [7:0] ICODE_ADDRESS   = 8'h05;
  localparam logic [7:0] GAIN_ADDRESS    = 8'h06;
  localparam logic [7:0] GAIN_NOW        = 8'h07;
  localparam logic [7:0] STEPS_ADDRESS   = 8'h08;
  localparam logic [7:0] BOW_NOW         = 8'h09;
  localparam logic [7:0] TRIM_ADDRESS    = 8'h0A;
  localparam logic [7:0] TABLE_SELECT    = 8'h0B;
  localparam logic [7:0] TABLE_DATA      = 8'h0C;
  localparam logic [7:0] GEAR_ADDRESS    = 8'h0D;

  logic write;
  logic in_range;
  logic writable;

  assign write    = psel && penable && pwrite;
  assign in_range = pwdata[11:0] >= 12'(CHANNEL_LOW) && pwdata[11:0] <= 12'(CHANNEL_HIGH) && pwdata[15:12] == 4'd0;
  assign writable = paddr <= GEAR_ADDRESS && paddr != GAIN_NOW && paddr != BOW_NOW && paddr != TABLE_DATA;
  assign pready   = 1'b1;
  assign pslverr  = !rst && psel && penable && pwrite && (!writable || (paddr == CHANNEL_ADDRESS && !in_range));

  // ---------------------------------------------------------------- writes
  // A channel outside 2390 to 2495 MHz is refused: the register keeps its value and
  // STATUS flags it until a 1 is written back.
  logic refused;
  logic lost_flag;

  always_ff @(posedge clk) begin
    channel_written <= 1'b0;
    gain_load       <= 1'b0;
    trim_load       <= 1'b0;
    if (rst) begin
      enable          <= 1'b0;
      lms_enable      <= 1'b1;
      offset_enable   <= 1'b1;
      band_override   <= 1'b0;
      icode_override  <= 1'b0;
      channel         <= 12'd2441;
      fine            <= '0;
      band_value      <= 4'd8;
      icode_value     <= 5'd16;
      gain_preset     <= 16'h9000;
      gain_shift      <= 5'(GAIN_SHIFT);
      bow_shift       <= 5'(BOW_SHIFT);
      gain_fine_shift <= 5'(GAIN_FINE_SHIFT);
      bow_fine_shift  <= 5'(BOW_FINE_SHIFT);
      coarse_units    <= 6'(COARSE_UNITS);
      trim_preset     <= 6'(TRIM_MIDDLE);
      table_band      <= '0;
      table_field     <= '0;
      refused         <= 1'b0;
      lost_flag       <= 1'b0;
    end else begin
      if (lost_event)
        lost_flag <= 1'b1;
      if (write)
        case (paddr)
          CTRL_ADDRESS: begin
            enable         <= pwdata[0];
            lms_enable     <= pwdata[1];
            offset_enable  <= pwdata[2];
            band_override  <= pwdata[3];
            icode_override <= pwdata[4];
          end
          CHANNEL_ADDRESS:
            if (in_range) begin
              channel         <= pwdata[11:0];
              channel_written <= 1'b1;
            end else
              refused <= 1'b1;
          FINE_ADDRESS: begin
            fine            <= pwdata[5:0];
            channel_written <= 1'b1;
          end
          STATUS_ADDRESS: begin
            if (pwdata[6]) refused   <= 1'b0;
            if (pwdata[7]) lost_flag <= 1'b0;
          end
          BAND_ADDRESS:  band_value  <= pwdata[3:0];
          ICODE_ADDRESS: icode_value <= pwdata[4:0];
          GAIN_ADDRESS: begin
            gain_preset <= pwdata;
            gain_load   <= 1'b1;
          end
          STEPS_ADDRESS: begin
            gain_shift <= pwdata[4:0];
            bow_shift  <= pwdata[9:5];
          end
          TRIM_ADDRESS: begin
            trim_preset <= pwdata[5:0];
            trim_load   <= 1'b1;
          end
          TABLE_SELECT: begin
            table_band  <= pwdata[3:0];
            table_field <= pwdata[5:4];
          end
          GEAR_ADDRESS: begin
            gain_fine_shift <= pwdata[4:0];
            bow_fine_shift  <= pwdata[9:5];
            coarse_units    <= pwdata[15:10];
          end
          default: ;
        endcase
    end
  end

  // ---------------------------------------------------------------- reads
  logic [15:0] status;
  logic [15:0] gain_word;
  logic [15:0] bow_word;

  assign gain_word = gain_now[GAIN_WIDTH-1:SLICE];
  assign bow_word  = bow_now[BOW_WIDTH-1:SLICE];
  assign status = {1'b0, sign_balanced, one_sided, trim_limit, bow_limit, gain_limit, state == LOCKED,
                   table_valid, lost_flag, refused, cause, state};

  // The read port returns 0 in reset, so an unknown address then gives no unknown data.
  always_comb begin
    if (rst)
      prdata = '0;
    else case (paddr)
      CTRL_ADDRESS:    prdata = {11'd0, icode_override, band_override, offset_enable, lms_enable, enable};
      CHANNEL_ADDRESS: prdata = {4'd0, channel};
      FINE_ADDRESS:    prdata = {10'd0, fine};
      STATUS_ADDRESS:  prdata = status;
      BAND_ADDRESS:    prdata = {4'd0, band_now, 4'd0, band_value};
      ICODE_ADDRESS:   prdata = {3'd0, icode_now, 3'd0, icode_value};
      GAIN_ADDRESS:    prdata = gain_preset;
      GAIN_NOW:        prdata = gain_word;
      STEPS_ADDRESS:   prdata = {6'd0, bow_shift, gain_shift};
      BOW_NOW:         prdata = bow_word;
      TRIM_ADDRESS:    prdata = {2'd0, trim_now, 2'd0, trim_preset};
      TABLE_SELECT:    prdata = {10'd0, table_field, table_band};
      TABLE_DATA:      prdata = {5'd0, table_data};
      GEAR_ADDRESS:    prdata = {coarse_units, bow_fine_shift, gain_fine_shift};
      default:         prdata = '0;
    endcase
  end

endmodule
