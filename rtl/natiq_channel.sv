// ---------------------------------------------------------------------------
// natiq_channel.sv  per-channel constants after a channel write
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_channel
  import natiq_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic        load,
  input  logic [11:0] channel,
  input  logic [5:0]  fine,
  output channel_t    constants,
  output logic        ready
);

  localparam channel_t RESET_CONSTANTS = channel_constants(2441, 0);

  // ---------------------------------------------------------------- phases
  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] DIVIDE = 2'd1;
  localparam logic [1:0] SCAN   = 2'd2;
  localparam logic [1:0] FINISH = 2'd3;

  logic [1:0]  phase;
  logic [3:0]  count;
  logic [11:0] dividend;
  logic [6:0]  remainder;
  logic [6:0]  quotient;
  logic [5:0]  fine_held;
  logic [12:0] step;
  logic [12:0] scan;
  logic [1:0]  modulo;
  logic [3:0]  zeros;
  logic [8:0]  distance;
  logic [8:0]  factor;
  logic [17:0] square;

  // ---------------------------------------------------------------- division by 96
  logic [7:0] trial;
  logic       fits;

  assign trial = {remainder, dividend[11]};
  assign fits  = trial >= 8'd96;

  // ---------------------------------------------------------------- first residue
  // |q - HALF_SPAN| at acc(1), squared one bit a cycle during the scan.
  logic [9:0] first;

  assign first = step[12:3];

  // ---------------------------------------------------------------- step scan
  // MSB first: the step's residue modulo 3 and its trailing zeros, held at 11.
  logic [2:0] doubled;
  logic [1:0] modulo_next;
  logic [3:0] twos;
  logic       threes;

  assign doubled     = {modulo, 1'b0} + 3'(scan[12]);
  assign modulo_next = doubled >= 3'd3 ? 2'(doubled - 3'd3) : doubled[1:0];
  assign twos        = zeros > 4'd11 ? 4'd11 : zeros;
  assign threes      = modulo == 2'd0;

  always_ff @(posedge clk) begin
    if (rst) begin
      phase     <= IDLE;
      count     <= '0;
      dividend  <= '0;
      remainder <= '0;
      quotient  <= '0;
      fine_held <= '0;
      step      <= '0;
      scan      <= '0;
      modulo    <= '0;
      zeros     <= '0;
      distance  <= '0;
      factor    <= '0;
      square    <= '0;
      constants <= RESET_CONSTANTS;
      ready     <= 1'b1;
    end else if (load) begin
      phase     <= DIVIDE;
      count     <= 4'd11;
      dividend  <= channel;
      remainder <= '0;
      quotient  <= '0;
      fine_held <= fine;
      ready     <= 1'b0;
    end else begin
      case (phase)
        DIVIDE: begin
          remainder <= fits ? 7'(trial - 8'd96) : trial[6:0];
          quotient  <= {quotient[5:0], fits};
          dividend  <= {dividend[10:0], 1'b0};
          count     <= count - 4'd1;
          if (count == 4'd0) begin
            step   <= {fits ? 7'(trial - 8'd96) : trial[6:0], fine_held};
            scan   <= {fits ? 7'(trial - 8'd96) : trial[6:0], fine_held};
            modulo <= '0;
            zeros  <= '0;
            square <= '0;
            count  <= 4'd12;
            phase  <= SCAN;
          end
        end

        SCAN: begin
          if (count == 4'd12) begin
            distance <= first >= 10'(HALF_SPAN) ? 9'(first - 10'(HALF_SPAN)) : 9'(10'(HALF_SPAN) - first);
            factor   <= first >= 10'(HALF_SPAN) ? 9'(first - 10'(HALF_SPAN)) : 9'(10'(HALF_SPAN) - first);
          end else if (count >= 4'd3) begin
            square <= {square[16:0], 1'b0} + (factor[8] ? 18'(distance) : 18'd0);
            factor <= {factor[7:0], 1'b0};
          end
          modulo <= modulo_next;
          zeros  <= scan[12] ? 4'd0 : zeros + 4'd1;
          scan   <= {scan[11:0], 1'b0};
          count  <= count - 4'd1;
          if (count == 4'd0)
            phase <= FINISH;
        end

        FINISH: begin
          constants.quotient   <= quotient;
          constants.step       <= step;
          constants.twice_mean <= twice_span_mean(twos, threes);
          constants.spread     <= span_spread(twos, threes);
          constants.first_span     <= 11'(SPAN) - 11'(first);
          constants.first_parabola <= 19'(square) - 19'(SPAN_OFFSET - PARABOLA_ROUND);
          ready                <= 1'b1;
          phase                <= IDLE;
        end

        default: ;
      endcase
    end
  end

endmodule
