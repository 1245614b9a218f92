// Start-up sequencer: band search, fine curve, tracking, band steps and cal_fail.
`timescale 1ps/1ps
`default_nettype none

module echlock_sequencer #(
  parameter int         ENABLE_WAIT = 16,
  parameter logic [6:0] BAND_RESET  = 7'd64
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  // registers
  input  logic        enable,
  input  logic [1:0]  mode,
  input  logic [4:0]  ratio,
  input  logic [4:0]  w_start,
  input  logic [6:0]  band_override,
  input  logic [13:0] fine_override,
  input  logic [7:0]  manual_scale,   // gain scale in manual mode, 1/64
  input  logic        restart,

  // loop filter
  input  logic [5:0]  count_delta,
  input  logic        count_valid,
  input  logic        jump,
  input  logic        count_slow,
  input  logic        count_fast,
  input  logic        clip_high,
  input  logic        clip_low,
  input  logic [13:0] integral,
  input  logic signed [11:0] proportional,  // 6.8
  input  logic        lock,
  input  logic        early,

  output logic [6:0]  band,
  output logic        en,
  output logic        hold,
  output logic        land,
  output logic [13:0] f_load,
  output logic [4:0]  w_load,
  output logic        weight_zero,
  output logic        jump_check,
  output logic [2:0]  k_i_shift,
  output logic        settling,       // band step or K_I gear, no lock gains
  output logic        tracking,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [2:0]  band_steps,
  output logic [7:0]  scale_acquire,  // gain scale of the acquisition pair, 1/64
  output logic        scale_load,     // both scales take scale_value
  output logic [7:0]  scale_value
);

  localparam logic [2:0] DISABLED = 3'd0;
  localparam logic [2:0] WAIT     = 3'd1;
  localparam logic [2:0] MEASURE  = 3'd2;
  localparam logic [2:0] SOLVE    = 3'd3;
  localparam logic [2:0] TRACK    = 3'd4;
  localparam logic [2:0] STEP     = 3'd5;
  localparam logic [2:0] FAIL     = 3'd6;
  localparam logic [2:0] OPEN     = 3'd7;

  localparam logic [1:0] STAGE_TARGET = 2'd0;
  localparam logic [1:0] STAGE_SEARCH = 2'd1;
  localparam logic [1:0] STAGE_LAND   = 2'd2;
  localparam logic [1:0] STAGE_WALK   = 2'd3;

  localparam int          TRIAL_CYCLES   = 66;     // 2 to settle, 64 summed
  localparam int          LAST_TRIAL     = 10;
  localparam logic [5:0]  CLIP_RISE      = 6'd3;   // clip level, up 3 a clip and down 1 a cycle
  localparam logic [5:0]  CLIP_LIMIT     = 6'd48;
  localparam logic [1:0]  ERROR_LIMIT    = 2'd2;   // count errors of one sign at an end
  localparam logic [2:0]  STEP_LIMIT     = 3'd7;   // band steps in one direction without lock
  localparam logic [2:0]  ACQUIRE_SHIFT  = 3'd4;   // K_I times 16
  localparam int          ACQUIRE_CYCLES = 63;
  localparam logic [2:0]  RUN_MIN        = 3'd3;
  localparam logic [13:0] TOP_NEAR       = 14'(61 * 256);
  localparam logic [13:0] BOTTOM_NEAR    = 14'(2 * 256);
  localparam logic [13:0] REACH_TOP      = 14'(56 * 256);
  localparam logic [13:0] CODE_MAX       = 14'(63 * 256);
  localparam logic [6:0]  WAIT_LAST      = (ENABLE_WAIT > 0) ? 7'(ENABLE_WAIT - 1) : 7'd0;
  localparam logic [7:0]  SCALE_MIN      = 8'd32;
  localparam logic [7:0]  SCALE_MAX      = 8'd255;

  // STATE
  logic [2:0]  state_q;
  logic        entry_q;           // first TRACK cycle loads the filter
  logic        manual_q;
  logic [6:0]  timer_q;           // WAIT and MEASURE; the K_I gear in TRACK and STEP
  logic [3:0]  trial_q;           // MEASURE; the solver's bit in SOLVE and STEP
  logic [6:0]  band_q;
  logic [6:0]  base_q;
  logic [11:0] sum_q;
  logic        early_start;
  logic [12:0] sum32_q;           // band b at code 32 after trial 7, the chosen band's after trial 8
  logic [12:0] linear_q;          // sum at code 16 after trial 9, the curve's linear term after trial 10
  logic signed [10:0] curvature_q;
  logic signed [13:0] delta_q;    // band b + 1 minus band b at code 32
  logic        upper_q;           // band b + 1 chosen
  logic        other_q;           // the other band measured
  logic        en_q;
  logic [1:0]  stage_q;
  logic [13:0] x_q;               // code solved for; in a band step first the code walked
  logic        up_q;

  // saturation record
  logic [5:0]  clip_high_level, clip_low_level;   // in the slope register while it is idle
  logic [1:0]  slow_run, fast_run;   // count errors of one sign with the integral at that end
  logic [2:0]  steps_q;
  logic        record_valid;      // a band step since the last lock
  logic        record_up;         // its direction
  logic        restore_q;         // after a phase jump
  logic [13:0] anchor_q;          // integral at the phase jump or the last sign change, in the accumulator
  logic        armed_q;           // sign changed since the band step
  logic        early_last;
  logic [2:0]  run_length;        // equal signs since the last change

  logic [3:0]  bit_q;
  logic [5:0]  gear_q;            // acquisition after a band step or a phase jump

  assign bit_q  = trial_q;
  assign gear_q = timer_q[5:0];

  // TRIALS
  // Trials 0 to 6 set the band bits MSB first at code 32, 7 and 8 measure
  // bands b and b + 1, and 9 and 10 measure codes 16 and 48 in the chosen band.
  // When the start code falls near either end of the fine range, 9 and 10
  // are run again in the other band, because the nearer band at code 32 can
  // still miss the target. The parabola overestimates the reach at the flat
  // top of the fine curve by several codes, so the margin there is wider
  // than the saturation rule's.
  function automatic logic [6:0] trial_band(input logic [3:0] trial, input logic [6:0] base);
    if (trial <= 4'd6)      return base | (7'd1 << (4'd6 - trial));
    else if (trial == 4'd8) return (base == 7'd127) ? base : base + 7'd1;
    else                    return base;
  endfunction

  function automatic logic [5:0] trial_code(input logic [3:0] trial);
    if (trial == 4'd9)       return 6'd16;
    else if (trial == 4'd10) return 6'd48;
    else                     return 6'd32;
  endfunction

  // TRIAL SUMS
  logic [11:0] sum_add;
  logic [13:0] total_wide;
  logic [12:0] total, target_sum;
  logic [12:0] error_band, error_next;
  logic        choose_next;

  assign sum_add    = (timer_q >= 7'd2 && count_valid) ? sum_q + 12'(count_delta) : sum_q;
  assign target_sum = {1'b0, ratio, 7'd0};

  // The sum in half DCO cycles: the sampler's decision at either end of the
  // window tells in which half of a DCO cycle the count was captured.
  assign total_wide = {1'b0, sum_add, 1'b0} + 14'(early) - 14'(early_start);
  assign total      = total_wide[13] ? 13'd0 : total_wide[12:0];
  assign error_band = (sum32_q > target_sum) ? sum32_q - target_sum : target_sum - sum32_q;
  assign error_next = (total > target_sum) ? total - target_sum : target_sum - total;
  assign choose_next = (error_next < error_band) && (base_q != 7'd127);

  // FINE CURVE
  // The sums at codes 16, 32 and 48 give a parabola in u = (X - 32.0) / 16.
  // Q(X) is twice the parabola times 2^24, exact in integers:
  //   Q(X) = s32 2^25 + L U 2^12 + C U^2,  U = X - 2^13.
  // The curvature is limited to an eighth of the linear term, which is about
  // the fine curve's own, because the sums resolve it poorly where the curve
  // is flat and a larger one folds the parabola near the ends of the fine
  // range. Both are taken once, as the last trial ends.
  logic signed [13:0]   curve_linear;
  logic [12:0]          linear_new;
  logic signed [14:0]   curve_raw, curve_limit;
  logic signed [10:0]   curvature_new;

  assign curve_linear  = $signed({1'b0, total}) - $signed({1'b0, linear_q});
  assign linear_new    = (curve_linear > 14'sd0) ? curve_linear[12:0] : 13'd1;
  assign curve_raw     = $signed({2'b00, total}) + $signed({2'b00, linear_q})
                       - $signed({1'b0, sum32_q, 1'b0});
  assign curve_limit   = $signed({2'b00, linear_new >> 3});
  assign curvature_new = (curve_raw > curve_limit) ? 11'(curve_limit)
                       : (curve_raw < -curve_limit) ? 11'(-curve_limit)
                       : 11'(curve_raw);

  // SOLVER
  // The search and the walk set the bits of X from the MSB, one a cycle.
  // Taking bit b raises Q by K 2^b, with K = L 2^12 + 2 C U + C 2^b > 0
  // (the limited curvature keeps the parabola rising), so the search takes
  // the bit when the residual T - Q(X) is at least K 2^b. The accumulator
  // holds that residual times 2^(13-b): its bits from 13 up are compared with
  // K, and the bits below are the residual's own low bits, which no later
  // step changes. The accumulator saturates at 2^40, where every remaining
  // bit is taken (K < 2^26), or at -2^40, where none is. The slope register
  // holds L 2^12 + 2 C U, and the walk to a band step's integral adds
  // the K of every bit it takes, doubling as it goes, to give Q(W) - Q(0).
  localparam int AW = 41;
  localparam logic signed [AW-1:0] ACC_MAX = {1'b0, {(AW-1){1'b1}}};
  localparam logic signed [AW-1:0] ACC_MIN = {1'b1, {(AW-1){1'b0}}};

  logic signed [AW-1:0] acc_q;
  logic signed [26:0]   slope_q;
  logic                 first_bit, walking, searching, solver_active;
  logic [13:0]          x_eval;
  logic signed [23:0]   square_now;       // C 2^b
  logic signed [26:0]   slope_now, step_now, slope_next;
  logic signed [15:0]   zero_residual;    // (T - Q(0)) / 2^25 for the search's target N 2^32
  logic signed [AW-1:0] acc_now, acc_walked, acc_searched, acc_doubled;
  logic signed [27:0]   residual;
  logic signed [28:0]   residual_left;
  logic                 q_below, take;

  assign first_bit     = (bit_q == 4'd13);
  assign walking       = (state_q == STEP && stage_q == STAGE_WALK);
  assign searching     = (state_q == SOLVE) || (state_q == STEP && stage_q == STAGE_SEARCH);
  assign solver_active = walking || searching;
  assign x_eval        = x_q | (14'd1 << bit_q);

  assign square_now    = 24'(curvature_q) <<< bit_q;
  assign slope_now     = first_bit ? $signed({1'b0, linear_q, 12'd0}) - (27'(curvature_q) <<< 14) : slope_q;
  assign step_now      = slope_now + 27'(square_now);
  assign slope_next    = take ? slope_now + (27'(square_now) <<< 1) : slope_now;

  assign zero_residual = $signed({4'd0, ratio, 7'd0}) - $signed({3'd0, sum32_q}) + $signed({3'd0, linear_q})
                       - (16'(curvature_q) <<< 1);
  assign acc_now       = !first_bit ? acc_q
                       : (state_q == SOLVE) ? AW'(zero_residual) <<< 25
                       : walking ? '0
                       : acc_q;

  assign residual      = acc_now[AW-1:13];
  assign residual_left = 29'(residual) - 29'(step_now);
  assign q_below       = !residual_left[28];
  assign take          = walking ? x_q[bit_q] : q_below;

  // search: the residual less K where the bit is taken, then doubled
  assign acc_searched  = take ? {residual_left[27:0], acc_now[12:0]} : acc_now;
  assign acc_doubled   = (acc_searched > (ACC_MAX >>> 1)) ? ACC_MAX
                       : (acc_searched < (ACC_MIN >>> 1)) ? ACC_MIN
                       : acc_searched <<< 1;

  // walk: K added where the bit is taken, doubled before every bit but the last
  assign acc_walked    = take ? acc_now + AW'(step_now) : acc_now;

  // landing target in the new band, one band step away from the walked code
  logic signed [AW-1:0] band_offset, walk_target;

  assign band_offset = AW'((delta_q > 14'sd0) ? delta_q : 14'sd1) <<< 25;
  assign walk_target = up_q ? acc_walked - band_offset : acc_walked + band_offset;

  // The solver's registers are idle in TRACK, so they also hold the
  // saturation levels (slope) and the acquisition's anchor (accumulator).
  assign clip_high_level = slope_q[5:0];
  assign clip_low_level  = slope_q[11:6];
  assign anchor_q        = acc_q[13:0];


  // GAIN SCALE
  // The search's scale is 2^11 over the fine curve's linear term, clamped to
  // 32 to 255. Between L = 9 and 64 that is eight quotient bits, one a cycle
  // by restoring division while the solver runs its last eight bits, so that
  // it is ready in the edge that enters tracking.
  logic [6:0]  divide_rest;
  logic [6:0]  divide_quotient;
  logic [7:0]  rest_shifted;
  logic        divide_take;
  logic [7:0]  quotient_next;
  logic [7:0]  scale_search, scale_manual;

  assign rest_shifted  = (bit_q == 4'd7) ? 8'd16 : {divide_rest, 1'b0};
  assign divide_take   = (rest_shifted >= 8'(linear_q));
  assign quotient_next = {divide_quotient, divide_take};

  function automatic logic [7:0] clamp_scale(input logic [7:0] value);
    return (value < SCALE_MIN) ? SCALE_MIN : value;
  endfunction

  assign scale_search = (linear_q <= 13'd8) ? SCALE_MAX : (linear_q > 13'd64) ? SCALE_MIN : quotient_next;
  assign scale_manual = clamp_scale(manual_scale);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_rest     <= '0;
      divide_quotient <= '0;
    end else if (state_q == SOLVE && bit_q <= 4'd7) begin
      divide_rest     <= divide_take ? 7'(rest_shifted - 8'(linear_q)) : rest_shifted[6:0];
      divide_quotient <= quotient_next[6:0];
    end
  end

  // OTHER BAND
  logic [13:0] x_solved;
  logic        other_up, other_down;

  assign x_solved   = q_below ? x_eval : x_q;
  assign other_up   = !other_q && !upper_q && base_q != 7'd127 && x_solved > REACH_TOP;
  assign other_down = !other_q && upper_q && x_solved < BOTTOM_NEAR;

  // SATURATION
  logic        tracking_auto;
  logic [5:0]  clip_high_next, clip_low_next;
  logic [1:0]  slow_next, fast_next;
  logic        at_top, at_bottom;
  logic        saturate_up, saturate_down, saturate;
  logic        step_fail;

  assign tracking_auto = (state_q == TRACK) && !entry_q && !manual_q;

  // Each clip level rises by 3 a clipped cycle and falls by 1 a cycle
  // without, so it reaches the limit after 16 clipped cycles in a row and
  // holds while more than a quarter of the cycles clip. Clipping while K_I
  // is geared up says nothing about the band.
  logic clip_high_counted, clip_low_counted;

  assign clip_high_counted = clip_high && gear_q == 6'd0;
  assign clip_low_counted  = clip_low && gear_q == 6'd0;
  assign clip_high_next = clip_high_counted ? clip_high_level + CLIP_RISE
                        : (clip_high_level == 6'd0) ? 6'd0 : clip_high_level - 6'd1;
  assign clip_low_next  = clip_low_counted ? clip_low_level + CLIP_RISE
                        : (clip_low_level == 6'd0) ? 6'd0 : clip_low_level - 6'd1;

  // A target just beyond the fine range can slip so rarely that no window
  // holds enough count errors, so the errors are counted with no window for
  // as long as each one finds the integral at the same end. An error of the
  // other sign or one away from that end starts the count again.
  assign at_top    = (integral >= TOP_NEAR);
  assign at_bottom = (integral <= BOTTOM_NEAR);
  assign slow_next = count_slow ? (!at_top ? 2'd0 : (slow_run == ERROR_LIMIT) ? slow_run : slow_run + 2'd1)
                   : count_fast ? 2'd0 : slow_run;
  assign fast_next = count_fast ? (!at_bottom ? 2'd0 : (fast_run == ERROR_LIMIT) ? fast_run : fast_run + 2'd1)
                   : count_slow ? 2'd0 : fast_run;

  assign saturate_up   = (clip_high_next >= CLIP_LIMIT) || (slow_next == ERROR_LIMIT);
  assign saturate_down = (clip_low_next >= CLIP_LIMIT) || (fast_next == ERROR_LIMIT);
  assign saturate      = tracking_auto && (saturate_up || saturate_down);

  // A step back the other way, a step off either end of the band bank, or an
  // eighth step in one direction, all without lock in between, means that no
  // band holds the target.
  assign step_fail = (saturate_up ? (band_q == 7'd127) : (band_q == 7'd0))
                  || (record_valid && record_up != saturate_up)
                  || (steps_q == STEP_LIMIT);

  // ACQUISITION
  // After a band step or a phase jump K_I is geared up until the sign changes
  // after a run of equal signs. A phase jump leaves the frequency right, so
  // the integral then goes back to its value at the jump, also when the gear
  // runs out. After a band step the run must also have begun with a sign
  // change, because the phase can still lag from the saturation at the
  // landing. The phase is then back where the run began, and the mean of F
  // over the run, half way from the integral at its start, holds the frequency.
  // Once restore is set the integral at a sign change is never used, so both
  // values share the anchor register, which the walk and the landing use
  // too while no gear runs.
  logic [13:0]        x_landing;
  logic [14:0]        run_sum;
  logic signed [15:0] middle;
  logic [13:0]        middle_code;
  logic               acquire_land;

  assign x_landing    = (x_q > CODE_MAX) ? CODE_MAX : x_q;
  assign run_sum      = {1'b0, anchor_q} + {1'b0, integral};
  assign middle       = $signed({1'b0, run_sum >> 1}) + 16'(proportional);
  assign middle_code  = (middle < 0) ? 14'd0 : (middle > $signed({2'b00, CODE_MAX})) ? CODE_MAX : middle[13:0];
  assign acquire_land = (state_q == TRACK) && !entry_q && (gear_q != 6'd0)
                     && ((early != early_last && run_length >= RUN_MIN && (restore_q || armed_q))
                         || (restore_q && gear_q == 6'd1));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      early_last <= 1'b0;
      run_length <= '0;
    end else begin
      early_last <= early;
      run_length <= (early != early_last || state_q == STEP || jump) ? 3'd0
                  : (run_length == 3'd7) ? run_length : run_length + 3'd1;
    end
  end

  // START
  logic [2:0] start_state;

  always_comb begin
    case (mode)
      2'd1:    start_state = TRACK;
      2'd2:    start_state = OPEN;
      default: start_state = MEASURE;
    endcase
  end

  // SCALE LOADS
  // Manual mode takes its scale at the entry, auto mode the search's as it
  // enters tracking; both pairs start from it.
  logic idle, entering, load_manual, load_search;

  assign idle        = !enable || restart || state_q == DISABLED || state_q == WAIT;
  assign entering    = idle && enable && ((state_q == WAIT && !restart && timer_q == WAIT_LAST) || ENABLE_WAIT == 0);
  assign load_manual = entering && start_state == TRACK;
  assign load_search = !idle && state_q == SOLVE && bit_q == 4'd0 && !other_up && !other_down;
  assign scale_load  = load_manual || load_search;
  assign scale_value = load_manual ? scale_manual : scale_search;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      scale_acquire <= 8'd64;
    else if (scale_load)
      scale_acquire <= scale_value;
  end

  // SEQUENCE
  logic [6:0] base_new;

  always_comb begin
    base_new = base_q;
    if (trial_q <= 4'd6) begin
      if (total <= target_sum) base_new = trial_band(trial_q, base_q);
    end else if (trial_q == 4'd8 && choose_next) begin
      base_new = base_q + 7'd1;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= DISABLED;
      entry_q         <= 1'b0;
      manual_q        <= 1'b0;
      timer_q         <= '0;
      trial_q         <= '0;
      band_q          <= BAND_RESET;
      base_q          <= '0;
      sum_q           <= '0;
      early_start     <= 1'b0;
      sum32_q         <= '0;
      linear_q        <= '0;
      curvature_q     <= '0;
      delta_q         <= '0;
      upper_q         <= 1'b0;
      other_q         <= 1'b0;
      en_q            <= 1'b0;
      stage_q         <= STAGE_TARGET;
      x_q             <= '0;
      up_q            <= 1'b0;
      acc_q           <= '0;
      slope_q         <= '0;
      slow_run        <= '0;
      fast_run        <= '0;
      steps_q         <= '0;
      record_valid    <= 1'b0;
      record_up       <= 1'b0;
      restore_q       <= 1'b0;
      armed_q         <= 1'b0;
    end else if (idle) begin
      // DISABLED, WAIT AND RESTART
      band_q          <= band_override;
      entry_q         <= 1'b0;
      timer_q         <= '0;
      slope_q[11:0]   <= '0;
      slow_run        <= '0;
      fast_run        <= '0;
      steps_q         <= '0;
      record_valid    <= 1'b0;
      if (!enable) begin
        state_q <= DISABLED;
        en_q    <= 1'b0;
      end else if (entering) begin
        state_q  <= start_state;
        en_q     <= 1'b1;
        entry_q  <= (start_state == TRACK);
        manual_q <= (start_state == TRACK);
        trial_q  <= '0;
        base_q   <= '0;
        sum_q    <= '0;
        if (start_state == MEASURE) band_q <= trial_band(4'd0, 7'd0);
      end else begin
        state_q <= WAIT;
        en_q    <= 1'b1;
        timer_q <= (state_q == WAIT && !restart) ? timer_q + 7'd1 : 7'd0;
      end
    end else begin
      if (solver_active) begin
        slope_q <= slope_next;
        if (walking)
          acc_q <= (bit_q == 4'd0) ? walk_target : acc_walked <<< 1;
        else
          acc_q <= acc_doubled;
      end

      case (state_q)

        // BAND SEARCH AND FINE CURVE
        MEASURE: begin
          if (timer_q == 7'(TRIAL_CYCLES - 1)) begin
            if (trial_q == 4'd7) begin
              sum32_q <= total;
            end else if (trial_q == 4'd8) begin
              delta_q <= $signed({1'b0, total}) - $signed({1'b0, sum32_q});
              if (choose_next) sum32_q <= total;
              upper_q <= choose_next;
              other_q <= 1'b0;
            end else if (trial_q == 4'd9) begin
              linear_q <= total;
            end else if (trial_q == 4'd10) begin
              linear_q    <= linear_new;
              curvature_q <= curvature_new;
            end
            base_q  <= base_new;
            timer_q <= '0;
            sum_q   <= '0;
            if (trial_q == 4'(LAST_TRIAL)) begin
              state_q <= SOLVE;
              stage_q <= STAGE_SEARCH;
              trial_q <= 4'd13;
              x_q     <= '0;
            end else begin
              trial_q <= trial_q + 4'd1;
              band_q  <= trial_band(trial_q + 4'd1, base_new);
            end
          end else begin
            if (timer_q == 7'd1) early_start <= early;
            timer_q <= timer_q + 7'd1;
            sum_q   <= sum_add;
          end
        end

        // START CODE
        SOLVE: begin
          if (q_below) x_q <= x_eval;
          if (bit_q == 4'd0 && (other_up || other_down)) begin
            state_q <= MEASURE;
            trial_q <= 4'd9;
            base_q  <= other_up ? base_q + 7'd1 : base_q - 7'd1;
            band_q  <= other_up ? base_q + 7'd1 : base_q - 7'd1;
            sum32_q <= other_up ? sum32_q + 13'(delta_q) : sum32_q - 13'(delta_q);
            upper_q <= other_up;
            other_q <= 1'b1;
          end else if (bit_q == 4'd0) begin
            state_q       <= TRACK;
            entry_q       <= 1'b1;
            slope_q[11:0] <= '0;
          end else begin
            trial_q <= bit_q - 4'd1;
          end
        end

        // TRACKING
        TRACK: begin
          entry_q <= 1'b0;
          if (gear_q != 6'd0 && early != early_last) begin
            armed_q <= 1'b1;
            if (!restore_q) acc_q[13:0] <= integral;
          end
          if (acquire_land) begin
            timer_q <= '0;
          end else if (jump) begin
            timer_q   <= 7'(ACQUIRE_CYCLES);
            restore_q   <= 1'b1;
            acc_q[13:0] <= integral;
          end else if (gear_q != 6'd0) begin
            timer_q <= timer_q - 7'd1;
          end
          if (tracking_auto) begin
            slope_q[11:0]   <= {clip_low_next, clip_high_next};
            slow_run        <= slow_next;
            fast_run        <= fast_next;
          end
          if (saturate) begin
            record_valid <= 1'b1;
            record_up    <= saturate_up;
            if (step_fail) begin
              state_q <= FAIL;
            end else begin
              state_q <= STEP;
              stage_q <= STAGE_TARGET;
              up_q    <= saturate_up;
              steps_q <= steps_q + 3'd1;
            end
          end else if (lock) begin
            steps_q      <= '0;
            record_valid <= 1'b0;
          end
        end

        // BAND STEP
        // The integral's frequency on the fine curve, less one band step,
        // gives the landing code in the new band. The loop keeps running.
        STEP: begin
          if (gear_q != 6'd0) timer_q <= timer_q - 7'd1;
          case (stage_q)
            STAGE_TARGET: begin
              x_q     <= integral;
              stage_q <= STAGE_WALK;
              trial_q <= 4'd13;
            end
            STAGE_WALK: begin
              if (bit_q == 4'd0) begin
                stage_q <= STAGE_SEARCH;
                trial_q <= 4'd13;
                x_q     <= '0;
              end else begin
                trial_q <= bit_q - 4'd1;
              end
            end
            STAGE_SEARCH: begin
              if (q_below) x_q <= x_eval;
              if (bit_q == 4'd0) stage_q <= STAGE_LAND;
              else               trial_q <= bit_q - 4'd1;
            end
            default: begin
              state_q         <= TRACK;
              band_q          <= up_q ? band_q + 7'd1 : band_q - 7'd1;
              timer_q         <= 7'(ACQUIRE_CYCLES);
              restore_q       <= 1'b0;
              armed_q         <= 1'b0;
              slope_q[11:0]   <= '0;
              slow_run        <= '0;
              fast_run        <= '0;
            end
          endcase
        end

        // FAIL holds the loop at w = 0 and OPEN holds the registers' codes
        OPEN: band_q <= band_override;

        default: ;
      endcase
    end
  end

  // OUTPUTS

  always_comb begin
    hold   = 1'b1;
    land   = 1'b0;
    f_load = fine_override;
    w_load = 5'd0;
    case (state_q)
      MEASURE: f_load = {trial_code(trial_q), 8'd0};
      SOLVE:   f_load = {trial_code(4'(LAST_TRIAL)), 8'd0};
      TRACK: begin
        hold = entry_q;
        land = acquire_land;
        if (entry_q) begin
          f_load = manual_q ? fine_override : x_landing;
          w_load = manual_q ? w_start : 5'd0;
        end else if (acquire_land) begin
          f_load = restore_q ? anchor_q : middle_code;
        end
      end
      STEP: begin
        hold   = 1'b0;
        land   = (stage_q == STAGE_LAND);
        f_load = x_landing;
      end
      FAIL: hold = 1'b0;
      default: ;
    endcase
  end

  assign tracking    = (state_q == TRACK && !entry_q) || state_q == STEP;
  assign jump_check  = tracking || state_q == FAIL;
  assign weight_zero = (state_q == FAIL);
  assign k_i_shift   = (jump_check && gear_q != 6'd0) ? ACQUIRE_SHIFT : 3'd0;
  assign settling    = (state_q == STEP) || (k_i_shift != 3'd0);
  assign band        = band_q;
  assign en          = en_q;
  assign cal_done    = (state_q == TRACK || state_q == STEP || state_q == FAIL);
  assign cal_fail    = (state_q == FAIL);
  assign band_steps  = steps_q;

endmodule

`default_nettype wire
