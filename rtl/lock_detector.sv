// Lock detector and gain pair: lock after 64 slip-free, balanced cycles in the phase loop, lock gains 64 cycles later.
`timescale 1ps/1ps
`default_nettype none

module echlock_lock_detector (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tracking,
  input  logic       clear,         // restart
  input  logic       slip,
  input  logic       balanced,      // decisions of the last 16 cycles within the threshold
  input  logic [4:0] w,
  input  logic       settling,      // band step or K_I gear
  output logic       lock,
  output logic       pair,          // lock gains in use
  output logic [3:0] slip_count
);

  localparam logic [6:0] LOCK_CYCLES = 7'd64;
  localparam logic [6:0] PAIR_CYCLES = 7'd64;

  logic [6:0] run_q, quiet_q;
  logic       good, calm;
  logic [6:0] run_next, quiet_next;

  // Both waits need balanced decisions in every cycle, so that a phase still
  // slewing at full weight with no slip is not taken as lock. Only the rise
  // needs them, because the sum wanders in a quiet lock at the lock pair.
  assign good     = tracking && !slip && (w == 5'd16);
  assign run_next = !good ? 7'd0 : (run_q == LOCK_CYCLES) ? run_q : balanced ? run_q + 7'd1 : 7'd0;

  // The pair falls in the same edge as lock, and a slip also takes the lock
  // gains out of the loop filter's update in that edge.
  assign calm       = lock && (run_next == LOCK_CYCLES) && !settling && !clear;
  assign quiet_next = !calm ? 7'd0 : (quiet_q == PAIR_CYCLES) ? quiet_q : balanced ? quiet_q + 7'd1 : 7'd0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q      <= '0;
      quiet_q    <= '0;
      lock       <= 1'b0;
      pair       <= 1'b0;
      slip_count <= '0;
    end else begin
      run_q   <= run_next;
      quiet_q <= quiet_next;
      lock    <= (run_next == LOCK_CYCLES);
      pair    <= (quiet_next == PAIR_CYCLES);
      if (clear)
        slip_count <= '0;
      else if (lock && slip && slip_count != 4'd15)
        slip_count <= slip_count + 4'd1;
    end
  end

endmodule

`default_nettype wire
