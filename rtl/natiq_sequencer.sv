// ---------------------------------------------------------------------------
// natiq_sequencer.sv  start-up, calibration, search and lock states
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_sequencer
  import natiq_pkg::*;
(
  input  logic       clk,
  input  logic       rst,
  input  logic       enable,
  input  logic       channel_written,
  input  logic       channel_ready,
  input  logic       band_override,
  input  logic       table_valid,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [2:0] cal_cause,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_cause,
  input  logic       quiet,
  input  logic       timeout,
  input  logic       lost,
  output logic [2:0] state,
  output logic [2:0] cause,
  output logic       cal_start,
  output logic       search_start,
  output logic       lost_event
);

  logic [7:0] timer;

  // With the band overridden SEARCH makes no count and ends once the channel's constants
  // are ready.
  logic [2:0] search_or_close;

  assign search_or_close = SEARCH;

  always_ff @(posedge clk) begin
    cal_start    <= 1'b0;
    search_start <= 1'b0;
    lost_event   <= 1'b0;
    if (rst || !enable) begin
      state <= OFF;
      timer <= '0;
      cause <= CAUSE_NONE;
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          timer <= 8'(BIAS_CYCLES - 1);
        end

        BIAS: begin
          timer <= timer - 8'd1;
          if (timer == 8'd0) begin
            state     <= CAL;
            cal_start <= 1'b1;
          end
        end

        CAL:
          if (cal_fail) begin
            state <= FAIL;
            cause <= cal_cause;
          end else if (cal_done) begin
            state        <= search_or_close;
            search_start <= !band_override;
          end

        SEARCH:
          if (channel_written)
            search_start <= !band_override;
          else if (search_fail) begin
            state <= FAIL;
            cause <= search_cause;
          end else if (search_done || (band_override && channel_ready))
            state <= CLOSE;

        CLOSE:
          if (channel_written) begin
            state        <= search_or_close;
            search_start <= !band_override;
          end else
            state <= ACQUIRE;

        ACQUIRE:
          if (channel_written || timeout || quiet) begin
            if (channel_written) begin
              state        <= search_or_close;
              search_start <= !band_override;
            end else if (quiet)
              state <= LOCKED;
            else begin
              state <= FAIL;
              cause <= CAUSE_ACQUIRE;
            end
          end

        LOCKED:
          if (channel_written || lost) begin
            state        <= search_or_close;
            search_start <= !band_override;
            lost_event   <= !channel_written;
          end

        FAIL:
          if (channel_written) begin
            cause <= CAUSE_NONE;
            if (table_valid) begin
              state        <= search_or_close;
              search_start <= !band_override;
            end else begin
              state     <= CAL;
              cal_start <= 1'b1;
            end
          end

        default: state <= OFF;
      endcase
    end
  end

endmodule
