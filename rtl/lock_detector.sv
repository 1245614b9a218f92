// Lock detector: lock after 64 slip-free cycles in the phase loop, lost at once on a slip.
`timescale 1ps/1ps
`default_nettype none

module echlock_lock_detector (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tracking,
  input  logic       clear,         // restart
  input  logic       slip,
  input  logic [4:0] w,
  output logic       lock,
  output logic [4:0] slip_count
);

  localparam logic [6:0] LOCK_CYCLES = 7'd64;

  logic [6:0] run_q;
  logic       good;
  logic [6:0] run_next;

  assign good     = tracking && !slip && (w == 5'd16);
  assign run_next = !good ? 7'd0 : (run_q == LOCK_CYCLES) ? run_q : run_q + 7'd1;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q      <= '0;
      lock       <= 1'b0;
      slip_count <= '0;
    end else begin
      run_q <= run_next;
      lock  <= (run_next == LOCK_CYCLES);
      if (clear)
        slip_count <= '0;
      else if (lock && slip && slip_count != 5'd31)
        slip_count <= slip_count + 5'd1;
    end
  end

endmodule

`default_nettype wire
