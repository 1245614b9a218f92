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
  input  logic        acquire_change, // k_p, k_i or scale_acquire changes in this edge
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
  localparam int DW = 23;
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

  // STATE
  logic                    big_last;        // previous count at least 2 from N
  logic [14:0]             early_history;   // bit 0 is the previous cycle
  logic [FW-1:0]           i_state;
  logic signed [11:0]      p_state;         // proportional part, 6.8
  logic [FW-1:0]           f_state;
  logic [4:0]              w_state;
  logic [5:0]              hold_timer;
  logic [7:0]              sigma_delta;
  logic [5:0]              code_q;
  logic [5:0]              count_in;
  logic [1:0]              count_in_valid;   // bit 1: a capture before this one, as the first difference after reset
  logic [5:0]              count_last;
  logic                    count_last_valid;

  // COUNT ERROR
  // The capture register takes its reference from the DTC's output, so it
  // moves up to 1.5 ns after the rising edge. The count is registered at the
  // next rising edge and used in the update after it, because the update's
  // path from the count is longer than what is left of the period. The value
  // before is kept for the count difference. Both values of every term that
  // depends on early are formed beside each other, so early only selects
  // between finished values of F. The sampler retimes early on the
  // reference's falling edge, so the paths from early have half a period.
  // The first difference after reset is never used, as before the count
  // register, so the first two differences that reach the update are not.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0]        count_fall;      // the capture at this edge, for the co-simulation trace
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]        delta_now;
  logic signed [7:0] error_now;       // N - c
  logic              slip_now, big_now, jump_now;

  assign count_fall = count;
  assign delta_now  = count_in - count_last;
  assign error_now  = count_last_valid ? $signed({3'b000, ratio}) - $signed({2'b00, delta_now}) : 8'sd0;
  assign slip_now   = (error_now != 8'sd0);
  assign big_now    = (error_now >= 8'sd2) || (error_now <= -8'sd2);

  // A count at least two from N cannot come from a frequency error once the
  // band is set, so it is taken as a phase jump and gives no count term. Two
  // in a row are a frequency error after all, which keeps a wrong preset from
  // disabling the frequency loop.
  assign jump_now = jump_check && big_now && !big_last;

  // GAIN PAIR
  // Both pairs are scaled in registers, so the products stay out of the
  // update's paths. K_P keeps its 1/256 of a code and K_I takes the scale's
  // six fraction bits, 2^-14 of a code, which is the integral's own LSB.
  // One multiplier of each kind serves both pairs: the acquisition pair's
  // products are taken in the edge after its gains or scale change, and the
  // lock pair's in every other edge. Both scales load together only with the
  // lock pair out of use, so the lock pair's products then wait one edge.
  logic [9:0]  k_p_acquire, k_p_locked, k_p_used;
  logic [15:0] k_i_acquire, k_i_locked, k_i_used;
  logic        acquire_due;
  logic [7:0]  k_p_factor, k_i_factor, scale_factor;
  logic [15:0] product_k_i;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] product_k_p;                          // the six fraction bits are dropped
  /* verilator lint_on UNUSEDSIGNAL */

  assign k_p_factor   = acquire_due ? k_p : k_p_lock;
  assign k_i_factor   = acquire_due ? k_i : k_i_lock;
  assign scale_factor = acquire_due ? scale_acquire : scale_lock;
  assign product_k_p  = k_p_factor * scale_factor;
  assign product_k_i  = k_i_factor * scale_factor;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acquire_due <= 1'b1;
      k_p_acquire <= '0;
      k_i_acquire <= '0;
      k_p_locked  <= '0;
      k_i_locked  <= '0;
    end else begin
      acquire_due <= acquire_change;
      if (acquire_due) begin
        k_p_acquire <= product_k_p[15:6];
        k_i_acquire <= product_k_i;
      end else begin
        k_p_locked  <= product_k_p[15:6];
        k_i_locked  <= product_k_i;
      end
    end
  end

  assign k_p_used = (pair && !slip_now) ? k_p_locked : k_p_acquire;
  assign k_i_used = (pair && !slip_now) ? k_i_locked : k_i_acquire;

  // F UPDATE
  // In units of 2^-14 of a code: the count term (16 - w) k_p 8 (N - c) and
  // the integral 64 k_i s[n] go to the integral part, and the proportional
  // part is k_p ((16 - w) (s[n] + ... + s[n-3]) + 4 w s[n]).
  logic [4:0]           w_active;
  logic signed [3:0]    error_limited;  // N - c within +-7
  logic signed [14:0]   count_product;
  logic signed [DW-1:0] count_term, integral_step, i_base;
  logic [19:0]          k_i_geared;

  // Any count error is a slip, which takes w to 0, so the count term is
  // 128 k_p (N - c) whenever it is not zero. Counts more than 7 from N come
  // only from a frequency far outside the band, where the term at 7 still
  // pulls the right way, so the product is limited to a 10 by 4 multiplier.
  assign w_active      = (slip_now || weight_zero) ? 5'd0 : w_state;
  assign error_limited = (error_now > 8'sd7) ? 4'sd7 : (error_now < -8'sd7) ? -4'sd7 : 4'(error_now);
  assign count_product = $signed({1'b0, k_p_used}) * error_limited;
  assign count_term    = jump_now ? '0 : DW'(count_product) <<< 7;
  assign k_i_geared    = {4'd0, k_i_used} << k_i_shift;
  assign integral_step = DW'(k_i_geared);
  assign i_base        = DW'(i_state) + count_term;

  // With A = k_p (16 - w) and B = k_p w, the late decision gives
  // A t + 4 B and the early one A (t - 2) - 4 B, where t = 1 + s[n-1] +
  // s[n-2] + s[n-3] is 4, 2, 0 or -2. A t and A (t - 2) are shifts of A, so
  // one 10 by 5 multiplier serves both decisions.
  logic [1:0]           late_count;     // late decisions of the last three cycles
  logic [14:0]          product_w;      // B
  logic signed [17:0]   part_a, a_t, a_t_early, b_four;

  assign late_count = 2'(!early_history[0]) + 2'(!early_history[1]) + 2'(!early_history[2]);
  assign product_w  = k_p_used * w_active;
  assign part_a     = $signed({4'd0, k_p_used, 4'd0}) - $signed({3'd0, product_w});
  assign b_four     = $signed({1'b0, product_w, 2'b00});

  always_comb begin
    case (late_count)
      2'd3:    begin a_t = part_a <<< 2; a_t_early = part_a <<< 1; end
      2'd2:    begin a_t = part_a <<< 1; a_t_early = '0;           end
      2'd1:    begin a_t = '0;           a_t_early = -(part_a <<< 1); end
      default: begin a_t = -(part_a <<< 1); a_t_early = -(part_a <<< 2); end
    endcase
  end

  // BOTH DECISIONS
  logic signed [DW-1:0] i_sum_late, i_sum_early, f_sum;
  logic [FW-1:0]        i_late, i_early, i_next, f_next;
  logic signed [17:0]   p_late, p_early;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [17:0]   p_next;         // its six guard bits are not kept
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic [FW-1:0] clamp_f(input logic signed [DW-1:0] value);
    return (value < 0) ? '0 : (value > F_MAX) ? F_MAX[FW-1:0] : value[FW-1:0];
  endfunction

  assign i_sum_late  = i_base + integral_step;
  assign i_sum_early = i_base - integral_step;
  assign i_late      = (hold || land) ? f_word(f_load) : clamp_f(i_sum_late);
  assign i_early     = (hold || land) ? f_word(f_load) : clamp_f(i_sum_early);
  assign p_late      = hold ? 18'sd0 : a_t + b_four;
  assign p_early     = hold ? 18'sd0 : a_t_early - b_four;

  assign i_next = early ? i_early : i_late;
  assign p_next = early ? p_early : p_late;
  assign f_sum  = DW'(i_next) + DW'(p_next);
  assign f_next = clamp_f(f_sum);

  assign count_delta = delta_now;
  assign count_valid = count_last_valid;
  assign slip        = slip_now;
  assign jump        = jump_now;
  assign count_slow  = slip_now && !jump_now && (error_now > 8'sd0);
  assign count_fast  = slip_now && !jump_now && (error_now < 8'sd0);

  assign clip_high = !hold && !land && (early ? (i_sum_early > F_MAX) : (i_sum_late > F_MAX));
  assign clip_low  = !hold && !land && (early ? (i_sum_early < 0) : (i_sum_late < 0));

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
      count_in         <= '0;
      count_in_valid   <= 2'b00;
      count_last       <= '0;
      count_last_valid <= 1'b0;
      big_last         <= 1'b0;
      early_history    <= '0;
      i_state          <= I_RESET;
      p_state          <= '0;
      f_state          <= I_RESET;
      w_state          <= '0;
      hold_timer       <= '0;
      sigma_delta      <= '0;
      code_q           <= I_RESET[FW-1 -: 6];
    end else begin
      count_in         <= count;
      count_in_valid   <= {count_in_valid[0], 1'b1};
      count_last       <= count_in;
      count_last_valid <= count_in_valid[1];
      big_last         <= count_last_valid && big_now;
      early_history    <= {early_history[13:0], early};
      i_state          <= i_next;
      p_state          <= p_next[17:6];
      f_state          <= f_next;
      w_state          <= w_next;
      hold_timer       <= timer_next;
      sigma_delta      <= sigma_sum[7:0];
      code_q           <= fine_code;
    end
  end

  // OUTPUTS
  /* verilator lint_off UNUSEDSIGNAL */
  logic [FW-1:0] f_full;                // guard bits for the co-simulation trace
  /* verilator lint_on UNUSEDSIGNAL */

  assign f_full       = f_state;
  assign f_current    = f_full[FW-1 -: 14];
  assign integral     = i_state[FW-1 -: 14];
  assign proportional = p_state;
  assign early_before = early_history[1];
  assign w            = w_state;
  // The fine bank is decoded from the code register. Its resistor DAC and
  // varactors filter any decoder glitch long before the DCO's next edge.
  assign fine         = thermometer(code_q);

endmodule

`default_nettype wire
