// PI loop filter with weighted handover from the frequency loop to the bang-bang phase loop.
`timescale 1ps/1ps
`default_nettype none

module echlock_loop_filter (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,        // DCO led the reference
  input  logic [5:0]  count,        // counter capture register, DCO domain
  input  logic [4:0]  ratio,
  input  logic [9:0]  k_p,          // LSBs of F's fraction
  input  logic [9:0]  k_i,
  input  logic [5:0]  m,
  input  logic [4:0]  threshold,
  input  logic [6:0]  band_preset,
  input  logic [13:0] f_preset,     // 6.8 unsigned
  input  logic [4:0]  w_preset,     // sixteenths
  output logic [6:0]  band,
  output logic [62:0] fine,
  output logic [4:0]  w
);

  // F is held with six fraction bits below its own LSB. Every term of the
  // update is then an exact integer, so no step smaller than one LSB is lost.
  localparam int EXTRA = 6;
  localparam int FW = 14 + EXTRA;
  localparam int DW = 26;
  localparam logic signed [DW-1:0] F_MAX = DW'(63) <<< (8 + EXTRA);

  // COUNT RETIMING
  // The capture register moves 100 to 200 ps after the rising edge, so it is
  // taken on the falling edge and used at the next rising edge.
  logic [5:0] count_fall;
  logic       count_fall_valid;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_fall       <= '0;
      count_fall_valid <= 1'b0;
    end else begin
      count_fall       <= count;
      count_fall_valid <= 1'b1;
    end
  end

  // STATE
  logic            loaded;          // presets replaced by the registers
  logic [5:0]      count_prev;
  logic            count_prev_valid;
  logic [14:0]     early_history;   // bit 0 is the previous cycle
  logic [FW-1:0]   f_state;
  logic [4:0]      w_state;
  logic [5:0]      hold_timer;
  logic [7:0]      sigma_delta;
  logic [62:0]     fine_q;
  logic [6:0]      band_q;

  // PRESETS
  // Reset clears every flop to a constant. Until the first rising edge the
  // presets drive the datapath and the outputs directly, which avoids flops
  // with an asynchronous load of a data input.
  logic [4:0]    w_reset;
  logic [FW-1:0] f_current;
  logic [4:0]    w_current;

  assign w_reset   = (w_preset > 5'd16) ? 5'd16 : w_preset;
  assign f_current = loaded ? f_state : {f_preset, {EXTRA{1'b0}}};
  assign w_current = loaded ? w_state : w_reset;

  // COUNT ERROR
  logic [5:0]        count_delta;
  logic signed [7:0] count_error;   // N - c
  logic              slip;

  assign count_delta = count_fall - count_prev;
  assign count_error = (count_fall_valid && count_prev_valid)
                     ? $signed({3'b000, ratio}) - $signed({2'b00, count_delta})
                     : 8'sd0;
  assign slip = (count_error != 8'sd0);

  // SIGNS
  logic signed [2:0] sign_now, sign_last, sign_fourth;
  logic signed [2:0] sign_diff_last, sign_diff_fourth;
  logic signed [6:0] sign_sum;
  logic [4:0]        early_total;

  assign sign_now    = early ? -3'sd1 : 3'sd1;
  assign sign_last   = early_history[0] ? -3'sd1 : 3'sd1;
  assign sign_fourth = early_history[3] ? -3'sd1 : 3'sd1;
  assign sign_diff_last   = sign_now - sign_last;
  assign sign_diff_fourth = sign_now - sign_fourth;

  always_comb begin
    early_total = {4'd0, early};
    for (int k = 0; k < 15; k++) early_total = early_total + {4'd0, early_history[k]};
  end
  assign sign_sum = 7'sd16 - $signed({1'b0, early_total, 1'b0});

  // F UPDATE
  // In units of 2^-14: the frequency path is (16 - w) k_p (8 (N - c) + s[n] - s[n-4]),
  // the phase path 4 w k_p (s[n] - s[n-1]) and the integral 64 k_i s[n].
  // A slip takes the weight to zero in its own update.
  logic [4:0]           w_active;
  logic signed [DW-1:0] error_wide, diff_last_wide, diff_fourth_wide, sign_wide;
  logic signed [DW-1:0] gain_frequency, gain_phase, gain_integral;
  logic signed [DW-1:0] f_delta, f_sum;
  logic [FW-1:0]        f_next;

  assign w_active         = slip ? 5'd0 : w_current;
  assign error_wide       = DW'(count_error);
  assign diff_last_wide   = DW'(sign_diff_last);
  assign diff_fourth_wide = DW'(sign_diff_fourth);
  assign sign_wide        = DW'(sign_now);
  assign gain_frequency   = DW'(5'd16 - w_active) * DW'(k_p);
  assign gain_phase       = DW'(w_active) * DW'(k_p);
  assign gain_integral    = DW'(k_i);

  assign f_delta = gain_frequency * ((error_wide <<< 3) + diff_fourth_wide)
                 + ((gain_phase * diff_last_wide) <<< 2)
                 + ((gain_integral * sign_wide) <<< 6);
  assign f_sum   = f_delta + DW'(f_current);

  assign f_next = (f_sum < 0)     ? '0
                : (f_sum > F_MAX) ? F_MAX[FW-1:0]
                :                   f_sum[FW-1:0];

  // DELTA-SIGMA AND THERMOMETER
  logic [8:0]  sigma_sum;
  logic [6:0]  code_sum;
  logic [5:0]  fine_code;
  logic [62:0] fine_next, fine_reset;

  assign sigma_sum = {1'b0, sigma_delta} + {1'b0, f_next[EXTRA +: 8]};
  assign code_sum  = {1'b0, f_next[FW-1 -: 6]} + {6'd0, sigma_sum[8]};
  assign fine_code = code_sum[6] ? 6'd63 : code_sum[5:0];

  function automatic logic [62:0] thermometer(input logic [5:0] code);
    for (int k = 0; k < 63; k++) thermometer[k] = (code > 6'(k));
  endfunction

  assign fine_next  = thermometer(fine_code);
  assign fine_reset = thermometer(f_preset[13:8]);

  // HANDOVER
  logic       quiet;
  logic [4:0] w_next;
  logic [5:0] timer_next;

  assign quiet = !slip && (sign_sum <= $signed({2'b00, threshold}))
                       && (-sign_sum <= $signed({2'b00, threshold}));

  always_comb begin
    w_next     = w_current;
    timer_next = '0;
    if (slip) begin
      w_next = 5'd0;
    end else if (quiet) begin
      if (hold_timer + 6'd1 >= m) begin
        if (w_current < 5'd16) w_next = w_current + 5'd1;
      end else begin
        timer_next = hold_timer + 6'd1;
      end
    end
  end

  // REGISTERS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loaded           <= 1'b0;
      count_prev       <= '0;
      count_prev_valid <= 1'b0;
      early_history    <= '0;
      f_state          <= '0;
      w_state          <= '0;
      hold_timer       <= '0;
      sigma_delta      <= '0;
      fine_q           <= '0;
      band_q           <= '0;
    end else begin
      loaded           <= 1'b1;
      count_prev       <= count_fall;
      count_prev_valid <= count_fall_valid;
      early_history    <= {early_history[13:0], early};
      f_state          <= f_next;
      w_state          <= w_next;
      hold_timer       <= timer_next;
      sigma_delta      <= sigma_sum[7:0];
      fine_q           <= fine_next;
      band_q           <= band_preset;
    end
  end

  // OUTPUTS
  assign fine = loaded ? fine_q : fine_reset;
  assign band = loaded ? band_q : band_preset;
  assign w    = w_current;

endmodule

`default_nettype wire
