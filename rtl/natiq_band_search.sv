// ---------------------------------------------------------------------------
// natiq_band_search.sv  band for a channel from mid-rail beat counts
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_band_search
  import natiq_pkg::*;
(
  input  logic              clk,
  input  logic              rst,
  input  logic              start,
  input  logic [11:0]       channel,
  input  logic [15:0][10:0] low,
  input  logic [15:0][10:0] high,
  input  logic              count_done,
  input  logic [10:0]       count_value,
  output logic              count_start,
  output logic [3:0]        band,
  output logic              done,
  output logic              fail,
  output logic [2:0]        cause
);

  // ---------------------------------------------------------------- phases
  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] PICK   = 2'd1;
  localparam logic [1:0] SETTLE = 2'd2;
  localparam logic [1:0] COUNT  = 2'd3;

  logic [1:0]         phase;
  logic [4:0]         scan;
  logic [3:0]         best;
  logic [20:0]        best_distance;
  logic signed [15:0] drift;            // measured minus table, in half counts of 20 us
  logic [2:0]         tries;
  logic [3:0]         previous;
  logic [9:0]         timer;

  // ---------------------------------------------------------------- distances
  // Everything is in units of 1/42 count: a channel f sits at 40 f - 80640, and a band
  // at 21 (low + high + drift).
  logic signed [20:0] target;
  logic signed [20:0] predicted;
  logic [20:0]        distance;

  assign target    = 21'(40 * 32'(channel)) - 21'sd80640;
  assign predicted = 21'sd21 * (21'(low[scan[3:0]]) + 21'(high[scan[3:0]]) + 21'(drift));
  assign distance  = predicted > target ? 21'(predicted - target) : 21'(target - predicted);

  // The chosen band must reach the channel, 3/8 of its slope beyond the count points.
  logic [10:0]        reach;
  logic signed [20:0] bottom;
  logic signed [20:0] top;
  logic               reaches;

  assign reach  = 11'(((12'(high[band]) - 12'(low[band])) * 12'd3) >> 3);
  assign bottom = 21'sd21 * (21'(low[band]) * 21'sd2 - 21'(reach) * 21'sd2 + 21'(drift));
  assign top    = 21'sd21 * (21'(high[band]) * 21'sd2 + 21'(reach) * 21'sd2 + 21'(drift));
  assign reaches = bottom <= target && target <= top;

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk) begin
    count_start <= 1'b0;
    done        <= 1'b0;
    fail        <= 1'b0;
    if (rst) begin
      phase         <= IDLE;
      scan          <= '0;
      best          <= '0;
      best_distance <= '0;
      drift         <= '0;
      tries         <= '0;
      previous      <= '0;
      band          <= 4'd8;
      timer         <= '0;
      cause         <= CAUSE_NONE;
    end else if (start) begin
      phase <= PICK;
      scan  <= '0;
      drift <= '0;
      tries <= '0;
      cause <= CAUSE_NONE;
    end else begin
      case (phase)
        PICK: begin
          scan <= scan + 5'd1;
          if (scan == 5'd0 || (scan != 5'd16 && distance < best_distance)) begin
            best          <= scan[3:0];
            best_distance <= distance;
          end
          if (scan == 5'd16) begin
            scan <= '0;
            if (tries == 3'd0) begin
              band  <= best;
              timer <= 10'(PRESET_CYCLES);
              phase <= SETTLE;
            end else if (best == band || best == previous) begin
              phase <= IDLE;
              if (reaches)
                done <= 1'b1;
              else begin
                fail  <= 1'b1;
                cause <= CAUSE_LIMIT;
              end
            end else if (tries == 3'(SEARCH_TRIES)) begin
              phase <= IDLE;
              fail  <= 1'b1;
              cause <= CAUSE_COUNTS;
            end else begin
              previous <= band;
              band     <= best;
              timer    <= 10'(BAND_CYCLES);
              phase    <= SETTLE;
            end
          end
        end

        SETTLE: begin
          timer <= timer - 10'd1;
          if (timer == 10'd1) begin
            count_start <= 1'b1;
            phase       <= COUNT;
          end
        end

        COUNT: if (count_done) begin
          drift <= 16'(8 * 32'(count_value)) - 16'(low[band]) - 16'(high[band]);
          tries <= tries + 3'd1;
          phase <= PICK;
        end

        default: ;
      endcase
    end
  end

endmodule
