// ---------------------------------------------------------------------------
// natiq_beat_counter.sv  beats of the divider at the sampling flop
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_beat_counter (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic [10:0] length,          // reference cycles
  input  logic        sign,
  output logic        busy,
  output logic        done,            // one cycle, count valid
  output logic [10:0] count
);

  // ---------------------------------------------------------------- rising signs
  // With the divider at ratio 21 the sign turns over once a beat, so the count of its
  // rising edges over the window is the beat frequency times the window.
  logic        last_sign;
  logic [10:0] remaining;

  always_ff @(posedge clk) begin
    if (rst) begin
      last_sign <= 1'b0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      last_sign <= sign;
      done      <= 1'b0;
      if (start) begin
        remaining <= length;
        busy      <= 1'b1;
        count     <= '0;
      end else if (busy) begin
        if (sign && !last_sign && count != 11'h7FF)
          count <= count + 11'd1;
        remaining <= remaining - 11'd1;
        if (remaining == 11'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
