// PI loop filter with weighted handover from the frequency loop to the bang-bang phase loop.
`timescale 1ps/1ps
`default_nettype none

module echlock_loop_filter #(
  parameter logic [13:0] F_RESET = 14'h2000     // 6.8, F while in reset
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,          // DCO led the reference
  input  logic [5:0]  count,          // counter capture register, DCO domain
  input  logic [4:0]  ratio,
  input  logic [7:0]  k_p,            // 1/256 of a fine code
  input  logic [7:0]  k_i,
  input  logic [7:0]  k_p_lock,
  input  logic [7:0]  k_i_lock,
  input  logic [7:0]  scale_acquire,  // gain scales, 1/64
  input  logic [7:0]  scale_lock,
  input  logic        pair,           // lock gains unless this update slips
  input  logic [2:0]  k_i_shift,      // integral gear
  input  logic [5:0]  m,
  input  logic [4:0]  threshold,
  input  logic        hold,           // F and w take f_load and w_load
  input  logic        land,           // integral takes f_load, the rest updates
  input  logic [13:0] f_load,         // 6.8
  input  logic [4:0]  w_load,
  input  logic        weight_zero,
  input  logic        jump_check,
  output logic [5:0]  count_delta,    // c
  output logic        count_valid,
  output logic        slip,
  output logic        jump,
  output logic        count_slow,     // c < N, not a jump
  output logic        count_fast,     // c > N, not a jump
  output logic        clip_high,
  output logic        clip_low,
  output logic        balanced,       // decisions of the last 16 cycles within the threshold
  output logic        early_before,   // decision two cycles before early
  output logic [13:0] integral,       // 6.8
  output logic signed [11:0] proportional,  // 6.8
  output logic [13:0] f_current,      // 6.8
  output logic [4:0]  w,
  output logic [62:0] fine
);

  // F is held with six guard bits below its 6.8 LSB, so every term of the
  // update is an exact integer. F is the integral part plus the proportional
  // part. For a constant w, F[n+1] - F[n] is exactly the update equation, and
  // the integral part alone shows when the loop has run out of fine range.
  localparam int EXTRA = 6;
  localparam int FW = 14 + EXTRA;
  localparam int DW = 26;
  localparam logic signed [DW-1:0] F_MAX = DW'(63) <<< (8 + EXTRA);

  function automatic logic [FW-1:0] f_word(input logic [13:0] value);
    logic [FW-1:0] wide;
    wide = {value, {EXTRA{1'b0}}};
    return (wide > F_MAX[FW-1:0]) ? F_MAX[FW-1:0] : wide;
  endfunction

  function automatic logic [62:0] thermometer(input logic [5:0] code);
    for (int k = 0; k < 63; k++) thermometer[k] = (code > 6'(k));
  endfunction

  localparam logic [FW-1:0] I_RESET = f_word(F_RESET);
  localparam logic [62:0] FINE_RESET = thermometer(I_RESET[FW-1 -: 6]);

  // STATE
  logic                    big_last;        // previous count at least 2 from N
  logic [14:0]             early_history;   // bit 0 is the previous cycle
  logic [FW-1:0]           i_state;
  logic signed [17:0]      p_state;
  logic [4:0]              w_state;
  logic [5:0]              hold_timer;
  logic [7:0]              sigma_delta;
  logic [62:0]             fine_q;

  // COUNT ERROR
  // The capture register moves 100 to 200 ps after the rising edge, so it is
  // taken on the falling edge and used at the next rising edge. Everything
  // that follows from the count, and both values of every term that depends
  // on early, are also taken on the falling edge, so early only selects
  // between them. The sampler retimes early on the reference's falling edge,
  // so paths from early and from the falling-edge flops have half a period.
  logic [5:0]        count_fall;
  logic              count_fall_valid;
  logic [5:0]        delta_now;
  logic signed [7:0] error_now;       // N - c
  logic              slip_now, big_now, jump_now;

  assign delta_now = count - count_fall;
  assign error_now = count_fall_valid ? $signed({3'b000, ratio}) - $signed({2'b00, delta_now}) : 8'sd0;
  assign slip_now  = (error_now != 8'sd0);
  assign big_now   = (error_now >= 8'sd2) || (error_now <= -8'sd2);

  // A count at least two from N cannot come from a frequency error once the
  // band is set, so it is taken as a phase jump and gives no count term. Two
  // in a row are a frequency error after all, which keeps a wrong preset from
  // disabling the frequency loop.
  assign jump_now = jump_check && big_now && !big_last;

  // GAIN PAIR
  // Both pairs are scaled in registers, so the products stay out of the
  // update's paths. K_P keeps its 1/256 of a code and K_I takes the scale's
  // six fraction bits, 2^-14 of a code, which is the integral's own LSB.
  logic [9:0]  k_p_acquire, k_p_locked, k_p_used;
  logic [15:0] k_i_acquire, k_i_locked, k_i_used;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] product_p_acquire, product_p_lock;   // the six fraction bits are dropped
  /* verilator lint_on UNUSEDSIGNAL */

  assign product_p_acquire = k_p * scale_acquire;
  assign product_p_lock    = k_p_lock * scale_lock;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      k_p_acquire <= '0;
      k_i_acquire <= '0;
      k_p_locked  <= '0;
      k_i_locked  <= '0;
    end else begin
      k_p_acquire <= product_p_acquire[15:6];
      k_i_acquire <= k_i * scale_acquire;
      k_p_locked  <= product_p_lock[15:6];
      k_i_locked  <= k_i_lock * scale_lock;
    end
  end

  assign k_p_used = (pair && !slip_now) ? k_p_locked : k_p_acquire;
  assign k_i_used = (pair && !slip_now) ? k_i_locked : k_i_acquire;

  // F UPDATE
  // In units of 2^-14 of a code: the count term (16 - w) k_p 8 (N - c) and
  // the integral 64 k_i s[n] go to the integral part, and the proportional
  // part is k_p ((16 - w) (s[n] + ... + s[n-3]) + 4 w s[n]).
  logic [4:0]           w_active;
  logic signed [18:0]   count_product;
  logic signed [DW-1:0] count_term, integral_step, i_base;
  logic [19:0]          k_i_geared;
  logic signed [4:0]    sign_three;     // s[n-1] + s[n-2] + s[n-3] + 1
  logic signed [7:0]    factor_late, factor_early;

  // Any count error is a slip, which takes w to 0, so the count term is
  // 128 k_p (N - c) whenever it is not zero.
  assign w_active      = (slip_now || weight_zero) ? 5'd0 : w_state;
  assign count_product = $signed({1'b0, k_p_used}) * error_now;
  assign count_term    = jump_now ? '0 : DW'(count_product) <<< 7;
  assign k_i_geared    = {4'd0, k_i_used} << k_i_shift;
  assign integral_step = DW'(k_i_geared);
  assign i_base        = DW'(i_state) + count_term;

  assign sign_three   = 5'sd4 - $signed({1'b0, 3'(early_history[0]) + 3'(early_history[1])
                                                + 3'(early_history[2]), 1'b0});
  assign factor_late  = $signed({3'b000, 5'd16 - w_active}) * 8'(sign_three)
                      + $signed({1'b0, w_active, 2'b00});
  assign factor_early = $signed({3'b000, 5'd16 - w_active}) * 8'(sign_three - 5'sd2)
                      - $signed({1'b0, w_active, 2'b00});

  // FALLING EDGE
  logic [5:0]           count_delta_q;
  logic                 count_valid_q, slip_q, big_q, jump_q, slow_q, fast_q;
  logic signed [DW-1:0] i_sum_late, i_sum_early;
  logic signed [17:0]   p_late, p_early;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_fall       <= '0;
      count_fall_valid <= 1'b0;
      count_delta_q    <= '0;
      count_valid_q    <= 1'b0;
      slip_q           <= 1'b0;
      big_q            <= 1'b0;
      jump_q           <= 1'b0;
      slow_q           <= 1'b0;
      fast_q           <= 1'b0;
      i_sum_late       <= '0;
      i_sum_early      <= '0;
      p_late           <= '0;
      p_early          <= '0;
    end else begin
      count_fall       <= count;
      count_fall_valid <= 1'b1;
      count_delta_q    <= delta_now;
      count_valid_q    <= count_fall_valid;
      slip_q           <= slip_now;
      big_q            <= big_now;
      jump_q           <= jump_now;
      slow_q           <= slip_now && !jump_now && (error_now > 8'sd0);
      fast_q           <= slip_now && !jump_now && (error_now < 8'sd0);
      i_sum_late       <= i_base + integral_step;
      i_sum_early      <= i_base - integral_step;
      p_late           <= $signed({8'd0, k_p_used}) * 18'(factor_late);
      p_early          <= $signed({8'd0, k_p_used}) * 18'(factor_early);
    end
  end

  // RISING EDGE
  logic signed [DW-1:0] i_sum, f_sum;
  logic [FW-1:0]        i_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [FW-1:0]        f_next;         // guard bits stay out of the delta-sigma
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [17:0]   p_next;

  assign count_delta = count_delta_q;
  assign count_valid = count_valid_q;
  assign slip        = slip_q;
  assign jump        = jump_q;
  assign count_slow  = slow_q;
  assign count_fast  = fast_q;

  assign i_sum     = early ? i_sum_early : i_sum_late;
  assign clip_high = !hold && !land && (i_sum > F_MAX);
  assign clip_low  = !hold && !land && (i_sum < 0);

  assign i_next = (hold || land)   ? f_word(f_load)
                : (i_sum < 0)     ? '0
                : (i_sum > F_MAX) ? F_MAX[FW-1:0]
                :                   i_sum[FW-1:0];

  assign p_next = hold ? 18'sd0 : early ? p_early : p_late;

  assign f_sum  = DW'(i_next) + DW'(p_next);
  assign f_next = (f_sum < 0)     ? '0
                : (f_sum > F_MAX) ? F_MAX[FW-1:0]
                :                   f_sum[FW-1:0];

  // SIGNS
  logic signed [6:0] sign_sum;
  logic [4:0]        early_total;

  always_comb begin
    early_total = {4'd0, early};
    for (int k = 0; k < 15; k++) early_total = early_total + {4'd0, early_history[k]};
  end
  assign sign_sum = 7'sd16 - $signed({1'b0, early_total, 1'b0});

  // DELTA-SIGMA AND THERMOMETER
  logic [8:0]  sigma_sum;
  logic [6:0]  code_sum;
  logic [5:0]  fine_code;

  assign sigma_sum = {1'b0, sigma_delta} + {1'b0, f_next[EXTRA +: 8]};
  assign code_sum  = {1'b0, f_next[FW-1 -: 6]} + {6'd0, sigma_sum[8]};
  assign fine_code = code_sum[6] ? 6'd63 : code_sum[5:0];

  // HANDOVER
  logic       quiet;
  logic [4:0] w_next;
  logic [5:0] timer_next;

  assign balanced = (sign_sum <= $signed({2'b00, threshold})) && (-sign_sum <= $signed({2'b00, threshold}));
  assign quiet    = !slip && balanced;

  always_comb begin
    w_next     = w_state;
    timer_next = '0;
    if (hold) begin
      w_next = (w_load > 5'd16) ? 5'd16 : w_load;
    end else if (slip || weight_zero) begin
      w_next = 5'd0;
    end else if (quiet) begin
      if (hold_timer + 6'd1 >= m) begin
        if (w_state < 5'd16) w_next = w_state + 5'd1;
      end else begin
        timer_next = hold_timer + 6'd1;
      end
    end
  end

  // REGISTERS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      big_last         <= 1'b0;
      early_history    <= '0;
      i_state          <= I_RESET;
      p_state          <= '0;
      w_state          <= '0;
      hold_timer       <= '0;
      sigma_delta      <= '0;
      fine_q           <= FINE_RESET;
    end else begin
      big_last         <= big_q;
      early_history    <= {early_history[13:0], early};
      i_state          <= i_next;
      p_state          <= p_next;
      w_state          <= w_next;
      hold_timer       <= timer_next;
      sigma_delta      <= sigma_sum[7:0];
      fine_q           <= thermometer(fine_code);
    end
  end

  // OUTPUTS
  logic signed [DW-1:0] f_now;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [FW-1:0]        f_full;         // guard bits for the co-simulation trace
  /* verilator lint_on UNUSEDSIGNAL */

  assign f_now     = DW'(i_state) + DW'(p_state);
  assign f_full    = (f_now < 0) ? '0 : (f_now > F_MAX) ? F_MAX[FW-1:0] : f_now[FW-1:0];
  assign f_current = f_full[FW-1 -: 14];
  assign integral  = i_state[FW-1 -: 14];
  assign proportional = p_state[17:6];
  assign early_before = early_history[1];
  assign w         = w_state;
  assign fine      = fine_q;

endmodule

`default_nettype wire
