// Loop logic of echlock: registers, sequencer, loop filter, lock detector and gain servo.
`timescale 1ps/1ps
`default_nettype none

module echlock_logic #(
  parameter logic [15:0] CTRL_RESET      = 16'h0090,  // enable 0, auto, N 18
  parameter logic [15:0] GAIN_RESET      = 16'h10C0,  // K_I 16, K_P 192
  parameter logic [15:0] GAIN_LOCK_RESET = 16'h0240,  // K_I 2, K_P 64
  parameter logic [15:0] HANDOVER_RESET  = 16'h0188,  // start weight 0, threshold 6, M 8
  parameter logic [15:0] BAND_RESET      = 16'h0040,
  parameter logic [15:0] FINE_RESET      = 16'h2000,
  parameter logic [15:0] SERVO_RESET     = 16'h401D,  // manual scale 1, target 14/64, servo on
  parameter logic [15:0] DTC_RESET       = 16'h0000,
  parameter int          ENABLE_WAIT     = 16
) (
  // analog side
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [5:0]  count,
  output logic [6:0]  band,
  output logic [62:0] fine,
  output logic        en,
  output logic        lock,
  output logic [9:0]  dtc_code,     // changes on the falling edge of ref_clk

  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready
);

  // RESETS
  logic ref_rst_n, p_rst_n;

  echlock_reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n),   .rst_n(ref_rst_n));
  echlock_reset_sync apb_reset (.clk(pclk),    .arst_n(presetn), .rst_n(p_rst_n));

  // REGISTERS
  logic        enable, restart;
  logic [1:0]  mode;
  logic [4:0]  ratio, threshold, w_start;
  logic [7:0]  k_p, k_i, k_p_lock, k_i_lock;
  logic [5:0]  m;
  logic [6:0]  band_override;
  logic [13:0] fine_override;
  logic        cal_done, cal_fail;
  logic [4:0]  w;
  logic [3:0]  slip_count;
  logic        pair;
  logic [2:0]  band_steps;
  logic [13:0] f_current;
  logic        servo_enable;
  logic [5:0]  servo_target;
  logic [7:0]  manual_scale, scale_acquire, scale_lock, scale_value;
  logic        scale_load, gain_change, acquire_change;

  echlock_registers #(
    .CTRL_RESET      (CTRL_RESET),
    .GAIN_RESET      (GAIN_RESET),
    .GAIN_LOCK_RESET (GAIN_LOCK_RESET),
    .HANDOVER_RESET  (HANDOVER_RESET),
    .BAND_RESET      (BAND_RESET),
    .FINE_RESET      (FINE_RESET),
    .SERVO_RESET     (SERVO_RESET),
    .DTC_RESET       (DTC_RESET)
  ) registers (
    .pclk, .p_rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .ref_clk, .ref_rst_n,
    .enable, .mode, .ratio, .k_p, .k_i, .k_p_lock, .k_i_lock, .m, .threshold, .w_start,
    .band_override, .fine_override, .servo_enable, .servo_target, .manual_scale, .restart,
    .lock, .cal_done, .cal_fail, .w, .band_steps, .slip_count, .pair, .band, .f_current,
    .scale_acquire, .scale_lock, .gain_change, .dtc_code
  );

  // SEQUENCER
  logic [5:0]  count_delta;
  logic        count_valid, slip, jump, count_slow, count_fast, clip_high, clip_low;
  logic        balanced, early_before;
  logic [13:0] integral;
  logic        hold, land, weight_zero, jump_check, tracking, settling;
  logic [13:0] f_load;
  logic [4:0]  w_load;
  logic [2:0]  k_i_shift;
  logic signed [11:0] proportional;

  echlock_sequencer #(
    .ENABLE_WAIT (ENABLE_WAIT),
    .BAND_RESET      (BAND_RESET[6:0])
  ) sequencer (
    .ref_clk, .rst_n(ref_rst_n),
    .enable, .mode, .ratio, .w_start, .band_override, .fine_override, .manual_scale, .restart,
    .count_delta, .count_valid, .jump, .count_slow, .count_fast, .clip_high, .clip_low,
    .integral, .proportional, .lock, .early,
    .band, .en, .hold, .land, .f_load, .w_load, .weight_zero, .jump_check, .k_i_shift,
    .settling, .tracking, .cal_done, .cal_fail, .band_steps,
    .scale_acquire, .scale_load, .scale_value
  );

  // LOOP FILTER
  assign acquire_change = gain_change || (scale_load && scale_value != scale_acquire);

  echlock_loop_filter #(
    .F_RESET (FINE_RESET[13:0])
  ) filter (
    .ref_clk, .rst_n(ref_rst_n), .early, .count,
    .ratio, .k_p, .k_i, .k_p_lock, .k_i_lock, .scale_acquire, .scale_lock, .acquire_change, .pair, .k_i_shift, .m, .threshold,
    .hold, .land, .f_load, .w_load, .weight_zero, .jump_check,
    .count_delta, .count_valid, .slip, .jump, .count_slow, .count_fast,
    .clip_high, .clip_low, .balanced, .early_before, .integral, .proportional, .f_current, .w, .fine
  );

  // LOCK DETECTOR
  echlock_lock_detector detector (
    .ref_clk, .rst_n(ref_rst_n), .tracking, .clear(restart), .slip, .balanced, .w, .settling,
    .lock, .pair, .slip_count
  );

  // GAIN SERVO
  echlock_gain_servo servo (
    .ref_clk, .rst_n(ref_rst_n), .enable(servo_enable), .target(servo_target), .ratio, .pair, .slip,
    .early, .early_before, .load(scale_load), .load_value(scale_value), .scale(scale_lock)
  );

endmodule

`default_nettype wire
