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
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] CHECK  = 3'd3;
  localparam logic [2:0] CODE   = 3'd4;

  // CHECK and CODE take 30 cycles together, the length of the stepped code search that
  // the division replaced, so the count windows and the table did not move.
  localparam logic [4:0] CHECK_LAST = 5'd4;
  localparam logic [4:0] CODE_LAST  = 5'd24;

  // span limits in counts, from 21 c = 20 f - 40320
  localparam int BOTTOM_LIMIT = (20 * CHANNEL_LOW - 40320) / 21;          // 356
  localparam int TOP_LIMIT    = (20 * CHANNEL_HIGH - 40320 + 20) / 21;    // 457

  // pump code as (PRODUCT / 8) / slope, remainder joined to PRODUCT % 8
  localparam logic [8:0] DIVIDEND = 9'(PRODUCT / 8);
  localparam logic [2:0] FRACTION = 3'(PRODUCT % 8);

  logic [2:0]  phase;
  logic [4:0]  step;
  logic [9:0]  timer;
  logic        second;

  // ---------------------------------------------------------------- entry pipeline
  // Even bands are counted at 1/3 then 2/3 of vdd and odd bands the other way round,
  // so the preset changes only once a band. A band reaches 3/8 of its slope beyond
  // each count point, about the ends of the 0.35 to 1.45 V control window. These
  // registers run every cycle, and every check is settled by the last CHECK cycle.
  logic [10:0]        entry_low;
  logic [10:0]        entry_high;
  logic [11:0]        slope;
  logic [11:0]        sum;
  logic [8:0]         reach;
  logic signed [11:0] bottom;             // lowest count in reach
  logic [11:0]        top;                // highest count in reach
  logic [11:0]        below_sum;
  logic [11:0]        below_top;
  logic               bad_entry;
  logic               bad_order;
  logic               bad_hole;
  logic               bottom_high;
  logic               top_low;

  always_ff @(posedge clk) begin
    slope       <= 12'(entry_high) - 12'(entry_low);
    sum         <= 12'(entry_low) + 12'(entry_high);
    reach       <= 9'(12'(slope * 12'd3) >> 3);
    bottom      <= $signed(12'(entry_low)) - $signed({3'b000, reach});
    top         <= 12'(entry_high) + 12'(reach);
    bad_entry   <= entry_low < 11'(COUNT_LOW) || entry_high > 11'(COUNT_HIGH)
                   || slope < 12'(SLOPE_LOW) || slope > 12'(SLOPE_HIGH);
    bad_order   <= band != 4'd0 && sum <= below_sum;
    bad_hole    <= band != 4'd0 && $signed({bottom[11], bottom}) > $signed({1'b0, below_top});
    bottom_high <= bottom > $signed(12'(BOTTOM_LIMIT));
    top_low     <= top < 12'(TOP_LIMIT);
  end

  // The span is checked at band 15, with band 0's bottom kept since it was entered.
  logic bottom_short;
  logic bad_span;

  assign bad_span = band == 4'd15 && (bottom_short || top_low);

  // ---------------------------------------------------------------- pump code
  // Restoring division, one quotient bit a cycle. The entry check keeps the slope
  // within 16 to 128, so it fits the 8-bit divisor.
  logic [7:0] divisor;
  logic [7:0] remainder;
  logic [4:0] quotient;
  logic       overflow;
  logic       round_up;
  logic [8:0] trial;
  logic [5:0] nearest;
  logic [4:0] code;

  assign divisor = slope[7:0];
  assign trial   = {remainder, DIVIDEND[3'd4 - step[2:0]]};
  assign nearest = 6'(quotient) + 6'(round_up);
  assign code    = overflow || nearest > 6'd31 ? 5'd31 : nearest == 6'd0 ? 5'd1 : nearest[4:0];

  always_ff @(posedge clk)
    round_up <= {remainder, FRACTION} > {1'b0, divisor, 2'b00};

  // ---------------------------------------------------------------- table
  // The reset is folded into the writes so that the table maps to enable flops.
  logic [15:0] write;                     // band written at the end of CHECK or CODE
  logic [10:0] write_low;
  logic [10:0] write_high;
  logic [4:0]  write_code;

  assign write_low  = rst ? '0 : entry_low;
  assign write_high = rst ? '0 : entry_high;
  assign write_code = rst ? '0 : code;

  always_ff @(posedge clk) begin
    for (int b = 0; b < 16; b++) begin
      if (rst || (write[b] && phase == CHECK)) begin
        low[b]  <= write_low;
        high[b] <= write_high;
      end
      if (rst || (write[b] && phase == CODE))
        icode[b] <= write_code;
    end
  end

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk) begin
    count_start <= 1'b0;
    done        <= 1'b0;
    fail        <= 1'b0;
    write       <= '0;
    if (rst) begin
      phase        <= IDLE;
      step         <= '0;
      band         <= '0;
      preset       <= PRESET_THIRD;
      timer        <= '0;
      second       <= 1'b0;
      cause        <= CAUSE_NONE;
      valid        <= 1'b0;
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
          if (band[0] == second)
            entry_low <= count_value;
          else
            entry_high <= count_value;
          if (!second) begin
            second <= 1'b1;
            preset <= preset == PRESET_THIRD ? PRESET_TWO : PRESET_THIRD;
            timer  <= 10'(PRESET_CYCLES);
            phase  <= SETTLE;
          end else begin
            step  <= '0;
            phase <= CHECK;
          end
        end

        CHECK: begin
          step <= step + 5'd1;
          if (step == CHECK_LAST - 5'd1)
            write <= 16'(1) << band;
          if (step == CHECK_LAST) begin
            if (band == 4'd0)
              bottom_short <= bottom_high;
            if (bad_entry || bad_order || bad_hole || bad_span) begin
              phase <= IDLE;
              fail  <= 1'b1;
              cause <= bad_entry ? CAUSE_ENTRY : bad_order ? CAUSE_ORDER : bad_hole ? CAUSE_HOLE : CAUSE_SPAN;
            end else begin
              below_sum <= sum;
              below_top <= top;
              remainder <= 8'(DIVIDEND >> 5);
              quotient  <= '0;
              overflow  <= 12'(DIVIDEND >> 5) >= slope;
              step      <= '0;
              phase     <= CODE;
            end
          end
        end

        // five quotient bits, the rounding, then the code at the end
        CODE: begin
          step <= step + 5'd1;
          if (step == CODE_LAST - 5'd1)
            write <= 16'(1) << band;
          if (step < 5'd5) begin
            if (trial >= {1'b0, divisor}) begin
              remainder <= 8'(trial - {1'b0, divisor});
              quotient  <= {quotient[3:0], 1'b1};
            end else begin
              remainder <= trial[7:0];
              quotient  <= {quotient[3:0], 1'b0};
            end
          end
          if (step == CODE_LAST) begin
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
