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
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] DIVIDE = 3'd1;
  localparam logic [2:0] PICK   = 3'd2;
  localparam logic [2:0] SETTLE = 3'd3;
  localparam logic [2:0] COUNT  = 3'd4;

  localparam logic [4:0] DIVIDE_LAST = 5'd18;        // 18 quotient bits, then the level
  localparam logic [4:0] CHOOSE      = 5'd21;        // pair summed in two halves, pick made
  localparam logic [4:0] DECIDE      = 5'd22;

  logic [2:0]  phase;
  logic [4:0]  scan;
  logic [3:0]  best;
  logic [2:0]  tries;
  logic [3:0]  previous;
  logic [9:0]  timer;

  // ---------------------------------------------------------------- channel level
  // A channel f sits at T = 40 f - 80640 in units of 1/42 count, and a band at
  // 21 (low + high + drift). With q = floor(T / 21) and r = T mod 21, the level
  // q - drift is the largest table sum at or below the channel, and every compare
  // with T becomes a compare of table sums with the level. q is 40 f / 21 less
  // 3840, found by restoring division one bit a cycle.
  logic [17:0]        quotient;
  logic [4:0]         remainder;
  logic [5:0]         trial;
  logic signed [13:0] channel_level;      // q
  logic               inexact;            // r != 0
  logic [1:0]         pair_bias;          // ceil(2 r / 21)
  logic signed [15:0] level;              // q - drift
  logic [8:0]         level_low;          // low byte of a new level and its borrow
  logic [5:0]         count_high;

  assign trial = {remainder, quotient[17]};

  // ---------------------------------------------------------------- table scan
  // CAL's order check makes the sums rise with the band, so the nearest band is the
  // first one above the level or the one below it. The lower of the two is taken
  // when their sums less twice the level reach ceil(2 r / 21), which sends ties to
  // the lower band. Bands enter through a one-hot select, which outside the scan
  // holds the band in use.
  logic [15:0]        select;
  logic [10:0]        selected_low;
  logic [10:0]        selected_high;
  logic [10:0]        picked_low;
  logic [10:0]        picked_high;
  logic [11:0]        sum;
  logic [11:0]        slope;
  logic [11:0]        previous_sum;
  logic [11:0]        older_sum;
  logic               above;              // previous_sum above the level
  logic               found;
  logic [3:0]         upper;
  logic [11:0]        lower_sum;
  logic [11:0]        upper_sum;
  logic [6:0]         pair_low;
  logic [12:0]        pair;
  logic signed [15:0] half_pair;
  logic               lower_nearer;

  always_comb begin
    selected_low  = '0;
    selected_high = '0;
    for (int b = 0; b < 16; b++) begin
      selected_low  |= low[b] & {11{select[b]}};
      selected_high |= high[b] & {11{select[b]}};
    end
  end

  always_ff @(posedge clk) begin
    picked_low   <= selected_low;
    picked_high  <= selected_high;
    sum          <= 12'(picked_low) + 12'(picked_high);
    slope        <= 12'(picked_high) - 12'(picked_low);
    previous_sum <= sum;
    older_sum    <= previous_sum;
    above        <= $signed({4'b0000, sum}) > level;
    pair_low     <= 7'(lower_sum[5:0]) + 7'(upper_sum[5:0]);
    pair         <= {7'(lower_sum[11:6]) + 7'(upper_sum[11:6]) + 7'(pair_low[6]), pair_low[5:0]};
  end

  assign half_pair    = $signed({4'b0000, pair[12:1]});
  assign lower_nearer = half_pair > level
                        || (half_pair == level && (pair_bias == 2'd0 || (pair_bias == 2'd1 && pair[0])));

  // ---------------------------------------------------------------- reach
  // The band in use must reach the channel, 3/8 of its slope beyond the count points,
  // so twice its lowest count in reach must be at or below the level, and twice its
  // highest at or above the level plus (r != 0). The bounds are taken while the band
  // settles and is counted, and held through PICK.
  logic [8:0]         reach;
  logic signed [11:0] bottom;
  logic [11:0]        top;
  logic signed [14:0] base;               // q + sum of the band in use
  logic               reaches;

  always_ff @(posedge clk) begin
    if (phase == SETTLE || phase == COUNT) begin
      reach  <= 9'(12'(slope * 12'd3) >> 3);
      bottom <= $signed(12'(picked_low)) - $signed({3'b000, reach});
      top    <= 12'(picked_high) + 12'(reach);
      base   <= 15'(channel_level) + 15'(sum);
    end
    reaches <= $signed({bottom, 1'b0}) <= level
               && (inexact ? level < $signed({3'b000, top, 1'b0}) : level <= $signed({3'b000, top, 1'b0}));
  end

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk) begin
    count_start <= 1'b0;
    done        <= 1'b0;
    fail        <= 1'b0;
    if (rst) begin
      phase    <= IDLE;
      scan     <= '0;
      best     <= '0;
      tries    <= '0;
      previous <= '0;
      band     <= 4'd8;
      timer    <= '0;
      cause    <= CAUSE_NONE;
    end else if (start) begin
      phase     <= DIVIDE;
      scan      <= '0;
      quotient  <= {15'(channel) + 15'({channel, 2'b00}), 3'b000};
      remainder <= '0;
      tries     <= '0;
      cause     <= CAUSE_NONE;
    end else begin
      case (phase)
        DIVIDE: begin
          scan <= scan + 5'd1;
          if (scan != DIVIDE_LAST) begin
            if (trial >= 6'd21) begin
              remainder <= 5'(trial - 6'd21);
              quotient  <= {quotient[16:0], 1'b1};
            end else begin
              remainder <= trial[4:0];
              quotient  <= {quotient[16:0], 1'b0};
            end
          end else begin
            channel_level <= $signed(14'(quotient)) - 14'sd3840;
            level         <= $signed(16'(quotient)) - 16'sd3840;
            inexact       <= remainder != 5'd0;
            pair_bias     <= remainder == 5'd0 ? 2'd0 : remainder <= 5'd10 ? 2'd1 : 2'd2;
            scan          <= '0;
            select        <= 16'd1;
            found         <= 1'b0;
            phase         <= PICK;
          end
        end

        PICK: begin
          scan   <= scan + 5'd1;
          select <= select << 1;
          if (scan == 5'd0 && tries != 3'd0)
            level <= {8'(base[14:8]) - 8'(count_high) - 8'(level_low[8]), level_low[7:0]};
          if (scan >= 5'd3 && scan < 5'd19 && !found && above) begin
            found     <= 1'b1;
            upper     <= 4'(scan - 5'd3);
            lower_sum <= older_sum;
            upper_sum <= previous_sum;
          end
          if (scan == CHOOSE)
            best <= !found ? 4'd15 : upper == 4'd0 ? 4'd0
                  : lower_nearer ? upper - 4'd1 : upper;
          if (scan == DECIDE) begin
            scan <= '0;
            if (tries == 3'd0) begin
              band   <= best;
              select <= 16'(1) << best;
              timer  <= 10'(PRESET_CYCLES);
              phase  <= SETTLE;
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
              select   <= 16'(1) << best;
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

        // The level moves by the drift, 8 x count - sum of the band. The new level is
        // base - 8 x count, formed a byte at a time over this cycle and the next.
        COUNT: if (count_done) begin
          level_low  <= 9'(base[7:0]) - 9'({count_value[4:0], 3'b000});
          count_high <= count_value[10:5];
          tries  <= tries + 3'd1;
          scan   <= '0;
          select <= 16'd1;
          found  <= 1'b0;
          phase  <= PICK;
        end

        default: ;
      endcase
    end
  end

endmodule
