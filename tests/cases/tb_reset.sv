// Reset test of the logic top: counts outputs that are unknown once reset is released.
`timescale 1ps/1ps
`default_nettype none

module tb_reset;

  localparam int REF_PERIOD  = 4000;
  localparam int PCLK_PERIOD = 10000;

  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        presetn = 1'b0;
  logic        early = 1'b0;
  logic [5:0]  count = '0;
  logic [6:0]  band, band_enabled;
  logic [62:0] fine, fine_enabled;
  logic        en, lock, en_enabled, lock_enabled;
  logic [15:0] prdata, prdata_enabled;
  logic        pready, pready_enabled;
  logic [9:0]  dtc_code, dtc_code_enabled;

  int unknowns = 0;
  int samples = 0;

  echlock_logic dut (
    .ref_clk, .rst_n, .early, .count, .band, .fine, .en, .lock, .dtc_code,
    .pclk, .presetn, .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(6'd0), .pwdata(16'd0), .prdata, .pready
  );

  // a second top that starts the band search straight out of reset
  echlock_logic #(.CTRL_RESET(16'h0091)) dut_enabled (
    .ref_clk, .rst_n, .early, .count, .band(band_enabled), .fine(fine_enabled),
    .en(en_enabled), .lock(lock_enabled), .dtc_code(dtc_code_enabled),
    .pclk, .presetn, .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(6'd0), .pwdata(16'd0), .prdata(prdata_enabled), .pready(pready_enabled)
  );

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(PCLK_PERIOD / 2) pclk = ~pclk;

  // Each output bit that is x or z at a sample counts once.
  function automatic int unknown_bits(input logic [99:0] value);
    int total = 0;
    for (int k = 0; k < 100; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) total++;
    return total;
  endfunction

  initial begin
    // inputs held steady, both resets released with the clocks running
    #(3 * PCLK_PERIOD + 1300);
    rst_n = 1'b1;
    presetn = 1'b1;
    repeat (1000) begin
      @(posedge ref_clk);
      #(REF_PERIOD / 4);
      unknowns += unknown_bits({band, fine, en, lock, dtc_code, prdata, pready});
      unknowns += unknown_bits({band_enabled, fine_enabled, en_enabled, lock_enabled,
                                dtc_code_enabled, prdata_enabled, pready_enabled});
      samples++;
      count = count + 6'd18;
      early = ~early;
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

`default_nettype wire
