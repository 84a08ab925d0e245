// ---------------------------------------------------------------------------
// natiq_lock_detect.sv  lock and loss of lock from the window flop
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module natiq_lock_detect
  import natiq_pkg::*;
(
  input  logic clk,
  input  logic rst,
  input  logic acquire,                // ACQUIRE state
  input  logic locked,                 // LOCKED state
  input  logic wide,                   // PFD window flop, edges more than 1 ns apart
  output logic quiet,                  // no wide for QUIET_CYCLES in ACQUIRE
  output logic timeout,                // ACQUIRE for ACQUIRE_CYCLES
  output logic lost                    // LOSS_LIMIT more wide cycles than quiet ones in LOCKED
);

  // ---------------------------------------------------------------- acquire
  logic [8:0]  quiet_count;
  logic [11:0] acquire_count;

  always_ff @(posedge clk) begin
    if (rst || !acquire) begin
      quiet_count   <= '0;
      acquire_count <= '0;
      quiet         <= 1'b0;
      timeout       <= 1'b0;
    end else begin
      quiet_count <= wide ? 9'd0 : quiet_count + 9'd1;
      quiet       <= !wide && quiet_count == 9'(QUIET_CYCLES - 1);
      if (acquire_count != 12'(ACQUIRE_CYCLES - 1))
        acquire_count <= acquire_count + 12'd1;
      timeout <= acquire_count == 12'(ACQUIRE_CYCLES - 2);
    end
  end

  // ---------------------------------------------------------------- loss of lock
  // A leaky count of the window flop: a lone wide cycle after a disturbance decays,
  // while a loop that slips cycles sets it most of the time.
  logic [4:0] wide_count;

  always_ff @(posedge clk) begin
    if (rst || !locked) begin
      wide_count <= '0;
      lost       <= 1'b0;
    end else begin
      if (wide && wide_count != 5'(LOSS_LIMIT))
        wide_count <= wide_count + 5'd1;
      else if (!wide && wide_count != 5'd0)
        wide_count <= wide_count - 5'd1;
      lost <= wide && wide_count == 5'(LOSS_LIMIT - 1);
    end
  end

endmodule
