// Loop filter wrapper for ngspice d_cosim with Icarus.
`timescale 1ps/1ps
`default_nettype none

module cosim_loop #(
  parameter int N         = 18,
  parameter int K_P       = 288,
  parameter int K_I       = 32,
  parameter int M         = 8,
  parameter int THRESHOLD = 6,
  parameter int BAND      = 64,
  parameter int F_PRESET  = 32 * 256,
  parameter int W_PRESET  = 16
) (
  input  wire [8:0]  in_vec,      // rst_n, ref_clk, early, count[5:0]
  output wire [11:0] out_codes,   // w[4:0], band[6:0]
  output wire [30:0] out_fine_high,
  output wire [31:0] out_fine_low
);

  // The outputs are split because d_cosim with Icarus stalls on any port
  // wider than 32 bits. In a SPICE port list they still read as one vector,
  // w4 first and fine0 last.
  wire [74:0] out_vec;

  assign {out_codes, out_fine_high, out_fine_low} = out_vec;

  echlock_loop_filter filter (
    .ref_clk     (in_vec[7]),
    .rst_n       (in_vec[8]),
    .early       (in_vec[6]),
    .count       (in_vec[5:0]),
    .ratio       (5'(N)),
    .k_p         (10'(K_P)),
    .k_i         (10'(K_I)),
    .m           (6'(M)),
    .threshold   (5'(THRESHOLD)),
    .band_preset (7'(BAND)),
    .f_preset    (14'(F_PRESET)),
    .w_preset    (5'(W_PRESET)),
    .band        (out_vec[69:63]),
    .fine        (out_vec[62:0]),
    .w           (out_vec[74:70])
  );

  // TRACE
  // One line a reference cycle for the lock bench's plot: time, F in 2^-14 codes, w, fine code.
  integer trace;
  initial trace = $fopen("loop_trace.txt", "w");
  always @(posedge in_vec[7]) begin
    if (in_vec[8] && trace != 0) begin
      $fwrite(trace, "%0t %0d %0d %0d\n", $time, filter.f_current, filter.w_current, $countones(out_vec[62:0]));
      $fflush(trace);
    end
  end

endmodule

`default_nettype wire
