// ---------------------------------------------------------------------------
// natiq_calibration.sv  band table from beat counts at two presets
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_calibration
  import natiq_pkg::*;
(
  input  logic              clk,
  input  logic              rst,
  input  logic              start,
  input  logic              count_done,
  input  logic [10:0]       count_value,
  output logic              count_start,
  output logic [3:0]        band,
  output logic [1:0]        preset,
  output logic              done,
  output logic              fail,
  output logic [2:0]        cause,
  output logic              valid,
  output logic [15:0][10:0] low,          // counts at 1/3 of vdd
  output logic [15:0][10:0] high,         // counts at 2/3 of vdd
  output logic [15:0][4:0]  icode
);

  // ---------------------------------------------------------------- phases
  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;
  localparam logic [1:0] CODE   = 2'd3;

  logic [1:0]  phase;
  logic [9:0]  timer;
  logic        second;
  logic [10:0] first_count;

  // ---------------------------------------------------------------- entry checks
  // Even bands are counted at 1/3 then 2/3 of vdd and odd bands the other way round,
  // so the preset changes only once a band. A band reaches 3/8 of its slope beyond
  // each count point, about the ends of the 0.35 to 1.45 V control window.
  logic [10:0] new_low;
  logic [10:0] new_high;
  logic [11:0] slope;
  logic [10:0] reach;
  logic [10:0] below_reach;
  logic        bad_entry;
  logic        bad_order;
  logic        bad_hole;

  assign new_low     = band[0] ? count_value : first_count;
  assign new_high    = band[0] ? first_count : count_value;
  assign slope       = 12'(new_high) - 12'(new_low);
  assign reach       = 11'((slope * 12'd3) >> 3);
  assign below_reach = 11'(((12'(high[band - 4'd1]) - 12'(low[band - 4'd1])) * 12'd3) >> 3);

  assign bad_entry = new_low < 11'(COUNT_LOW) || new_high > 11'(COUNT_HIGH)
                     || 12'(new_high) < 12'(new_low) + 12'(SLOPE_LOW)
                     || 12'(new_high) > 12'(new_low) + 12'(SLOPE_HIGH);
  assign bad_order = band != 4'd0
                     && 12'(new_low) + 12'(new_high) <= 12'(low[band - 4'd1]) + 12'(high[band - 4'd1]);
  assign bad_hole  = band != 4'd0
                     && 13'(new_low) > 13'(high[band - 4'd1]) + 13'(below_reach) + 13'(reach);

  // ---------------------------------------------------------------- span
  // 21 c = 20 f - 40320: band 0 must reach down to 2390 MHz and band 15 up to 2495 MHz.
  logic [10:0] bottom_reach;
  logic [10:0] top_reach;
  logic        bad_span;

  assign bottom_reach = 11'(((12'(high[0]) - 12'(low[0])) * 12'd3) >> 3);
  assign top_reach    = 11'(((12'(new_high) - 12'(new_low)) * 12'd3) >> 3);
  assign bad_span     = 17'(low[0]) * 17'd21 > 17'(20 * CHANNEL_LOW - 40320) + 17'(bottom_reach) * 17'd21
                        || (17'(new_high) + 17'(top_reach)) * 17'd21 < 17'(20 * CHANNEL_HIGH - 40320);

  // ---------------------------------------------------------------- pump code
  // The nearest k in 1..31 to PRODUCT / (8 slope), found by stepping k once a cycle.
  logic [11:0] slope_held;
  logic [4:0]  trial;
  logic [16:0] product;
  logic [16:0] product_next;
  logic [16:0] error_next;
  logic [4:0]  best;
  logic [16:0] best_error;

  assign product_next = product + 17'(slope_held << 3);
  assign error_next   = product_next > 17'(PRODUCT) ? product_next - 17'(PRODUCT) : 17'(PRODUCT) - product_next;

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk) begin
    count_start <= 1'b0;
    done        <= 1'b0;
    fail        <= 1'b0;
    if (rst) begin
      phase       <= IDLE;
      band        <= '0;
      preset      <= PRESET_THIRD;
      timer       <= '0;
      second      <= 1'b0;
      first_count <= '0;
      cause       <= CAUSE_NONE;
      valid       <= 1'b0;
      low         <= '0;
      high        <= '0;
      icode       <= '0;
      slope_held  <= '0;
      trial       <= '0;
      product     <= '0;
      best        <= '0;
      best_error  <= '0;
    end else if (start) begin
      phase  <= SETTLE;
      band   <= '0;
      preset <= PRESET_THIRD;
      timer  <= 10'(PRESET_CYCLES);
      second <= 1'b0;
      cause  <= CAUSE_NONE;
      valid  <= 1'b0;
    end else begin
      case (phase)
        SETTLE: begin
          timer <= timer - 10'd1;
          if (timer == 10'd1) begin
            count_start <= 1'b1;
            phase       <= COUNT;
          end
        end

        COUNT: if (count_done) begin
          if (!second) begin
            first_count <= count_value;
            second      <= 1'b1;
            preset      <= preset == PRESET_THIRD ? PRESET_TWO : PRESET_THIRD;
            timer       <= 10'(PRESET_CYCLES);
            phase       <= SETTLE;
          end else begin
            low[band]  <= new_low;
            high[band] <= new_high;
            if (bad_entry || bad_order || bad_hole || (band == 4'd15 && bad_span)) begin
              phase <= IDLE;
              fail  <= 1'b1;
              cause <= bad_entry ? CAUSE_ENTRY : bad_order ? CAUSE_ORDER : bad_hole ? CAUSE_HOLE : CAUSE_SPAN;
            end else begin
              slope_held <= slope;
              trial      <= 5'd1;
              product    <= 17'(slope << 3);
              best       <= 5'd1;
              best_error <= 17'(slope << 3) > 17'(PRODUCT) ? 17'(slope << 3) - 17'(PRODUCT)
                                                           : 17'(PRODUCT) - 17'(slope << 3);
              phase      <= CODE;
            end
          end
        end

        CODE: begin
          trial   <= trial + 5'd1;
          product <= product_next;
          if (error_next < best_error) begin
            best       <= trial + 5'd1;
            best_error <= error_next;
          end
          if (trial == 5'd30) begin
            icode[band] <= error_next < best_error ? 5'd31 : best;
            if (band == 4'd15) begin
              phase <= IDLE;
              done  <= 1'b1;
              valid <= 1'b1;
            end else begin
              band   <= band + 4'd1;
              second <= 1'b0;
              timer  <= 10'(BAND_CYCLES);
              phase  <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
