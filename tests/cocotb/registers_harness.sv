// Register block with its two reset synchronisers, driven by the cocotb bench.
`timescale 1ps/1ps
`default_nettype none

module registers_harness (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  input  logic        ref_clk,
  input  logic        rst_n,
  output logic        enable,
  output logic [1:0]  mode,
  output logic [4:0]  ratio,
  output logic [7:0]  k_p,
  output logic [7:0]  k_i,
  output logic [7:0]  k_p_lock,
  output logic [7:0]  k_i_lock,
  output logic [5:0]  m,
  output logic [4:0]  threshold,
  output logic [4:0]  w_start,
  output logic [6:0]  band_override,
  output logic [13:0] fine_override,
  output logic        servo_enable,
  output logic [5:0]  servo_target,
  output logic [7:0]  manual_scale,
  output logic        restart,
  input  logic        lock,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [4:0]  w,
  input  logic [2:0]  band_steps,
  input  logic [3:0]  slip_count,
  input  logic        pair,
  input  logic [6:0]  band,
  input  logic [13:0] f_current,
  input  logic [7:0]  scale_acquire,
  input  logic [7:0]  scale_lock,
  output logic        gain_change,
  output logic [9:0]  dtc_code
);

  logic p_rst_n;
  logic ref_rst_n;

  echlock_reset_sync p_sync   (.clk(pclk),    .arst_n(presetn), .rst_n(p_rst_n));
  echlock_reset_sync ref_sync (.clk(ref_clk), .arst_n(rst_n),   .rst_n(ref_rst_n));

  echlock_registers registers (.*);

endmodule

`default_nettype wire
