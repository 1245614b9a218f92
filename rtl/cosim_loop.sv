// Loop logic wrapper for ngspice d_cosim with Icarus.
`timescale 1ps/1ps
`default_nettype none

module cosim_loop #(
  parameter int N         = 18,
  parameter int K_P       = 192,
  parameter int K_I       = 16,
  parameter int K_P_LOCK  = 64,
  parameter int K_I_LOCK  = 2,
  parameter int M         = 8,
  parameter int THRESHOLD = 6,
  parameter int BAND      = 64,
  parameter int F_PRESET  = 32 * 256,
  parameter int W_PRESET  = 16,
  parameter int SERVO_ON  = 0,
  parameter int SCALE     = 64
) (
  input  wire [8:0]  in_vec,      // rst_n, ref_clk, early, count[5:0]
  output wire [11:0] out_codes,   // w[4:0], band[6:0]
  output wire [30:0] out_fine_high,
  output wire [31:0] out_fine_low,
  output wire [1:0]  out_status,  // lock, en
  output wire [9:0]  out_dtc      // DTC code
);

  // The logic starts in manual band mode with the loop closed, from the
  // presets, with no wait after reset. APB stays idle and in reset.
  localparam logic [15:0] CTRL      = 16'(1 | (1 << 1) | (N << 3));
  localparam logic [15:0] GAIN      = 16'(K_P | (K_I << 8));
  localparam logic [15:0] GAIN_LOCK = 16'(K_P_LOCK | (K_I_LOCK << 8));
  localparam logic [15:0] HANDOVER  = 16'(M | (THRESHOLD << 6) | (W_PRESET << 11));
  localparam logic [15:0] SERVO     = 16'(SERVO_ON | (14 << 1) | (SCALE << 8));

  // The outputs are split because d_cosim with Icarus stalls on any port
  // wider than 32 bits. In a SPICE port list they still read as one vector,
  // w4 first, then band6 to band0, fine62 to fine0, lock, en, and dtc9 to dtc0.
  wire [6:0]  band;
  wire [62:0] fine;
  wire        en, lock;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] prdata;
  wire        pready;
  /* verilator lint_on UNUSEDSIGNAL */

  assign out_codes     = {logic_top.w, band};
  assign out_fine_high = fine[62:32];
  assign out_fine_low  = fine[31:0];
  assign out_status    = {lock, en};

  echlock_logic #(
    .CTRL_RESET      (CTRL),
    .GAIN_RESET      (GAIN),
    .GAIN_LOCK_RESET (GAIN_LOCK),
    .HANDOVER_RESET  (HANDOVER),
    .BAND_RESET      (16'(BAND)),
    .FINE_RESET      (16'(F_PRESET)),
    .SERVO_RESET     (SERVO),
    .ENABLE_WAIT     (0)
  ) logic_top (
    .ref_clk (in_vec[7]),
    .rst_n   (in_vec[8]),
    .early   (in_vec[6]),
    .count   (in_vec[5:0]),
    .band, .fine, .en, .lock,
    .dtc_code (out_dtc),
    .pclk    (1'b0),
    .presetn (1'b0),
    .psel    (1'b0),
    .penable (1'b0),
    .pwrite  (1'b0),
    .paddr   (6'd0),
    .pwdata  (16'd0),
    .prdata, .pready
  );

  // TRACE
  // One line a rising edge of ref_clk out of reset, with the values at the
  // edge: time, F in 2^-14 codes, w, fine code, band, count capture, the count
  // difference c, early, lock, and the integral part of F in 2^-14 codes.
  integer trace;
  initial trace = $fopen("loop_trace.txt", "w");
  always @(posedge in_vec[7]) begin
    if (in_vec[8] && trace != 0) begin
      $fwrite(trace, "%0t %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $time,
              logic_top.filter.f_full,
              logic_top.w, $countones(fine), band, logic_top.filter.count_fall,
              logic_top.filter.count_delta, in_vec[6], lock, logic_top.filter.i_state);
      $fflush(trace);
    end
  end

endmodule

`default_nettype wire
