// Gain servo: the lock pair's scale from the correlation of decisions two cycles apart.
`timescale 1ps/1ps
`default_nettype none

module echlock_gain_servo (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [5:0] target,        // correlation in 1/64 at N = 12
  input  logic [4:0] ratio,         // N, which lowers the target (below)
  input  logic       pair,          // lock gains in use
  input  logic       slip,
  input  logic       early,
  input  logic       early_before,  // decision two cycles before early
  input  logic       load,
  input  logic [7:0] load_value,
  output logic [7:0] scale          // 1/64
);

  // A loop of too little gain leaves the phase error correlated over its
  // two-cycle latency, one of too much gain makes it alternate. Each cycle
  // adds 64 less the target for equal decisions and takes 64 plus the
  // target for unequal ones, and the scale moves one step when the sum
  // reaches either limit, so it settles where the correlation is the target.
  localparam logic [7:0]         SCALE_MIN = 8'd32;
  localparam logic [7:0]         SCALE_MAX = 8'd255;
  localparam logic signed [12:0] LIMIT     = 13'sd2048;

  // With the DCO's noise as low as it is, the limit cycle makes more of the
  // decisions' correlation the higher N is, and one correlation no longer holds
  // one bandwidth over N: at 17 MHz it falls from about 14/64 at N = 12 to 6/64
  // at N = 18 (model). The target is lowered by 11/8 for each step of N above
  // 12, rounded down, and floored at 0.
  logic [4:0]         steps;
  logic [5:0]         offset, target_n;
  logic signed [12:0] sum_q, sum_next;
  logic               active;

  assign steps    = (ratio > 5'd12) ? ratio - 5'd12 : 5'd0;
  assign offset   = 6'((9'(steps) * 9'd11) >> 3);
  assign target_n = (target > offset) ? target - offset : 6'd0;

  assign active   = enable && pair && !slip;
  assign sum_next = (early == early_before) ? sum_q + 13'sd64 - $signed({7'd0, target_n})
                                            : sum_q - 13'sd64 - $signed({7'd0, target_n});

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      scale <= 8'd64;
      sum_q <= '0;
    end else if (load) begin
      scale <= load_value;
      sum_q <= '0;
    end else if (active) begin
      if (sum_next >= LIMIT) begin
        if (scale != SCALE_MAX) scale <= scale + 8'd1;
        sum_q <= '0;
      end else if (sum_next <= -LIMIT) begin
        if (scale != SCALE_MIN) scale <= scale - 8'd1;
        sum_q <= '0;
      end else begin
        sum_q <= sum_next;
      end
    end
  end

endmodule

`default_nettype wire
