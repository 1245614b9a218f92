// Replays pin values into the logic top and prints its outputs after every rising edge.
`timescale 1ps/1ps
`default_nettype none

module tb_logic_trace;

  parameter logic [15:0] CTRL_RESET     = 16'h0091;
  parameter logic [15:0] GAIN_RESET     = 16'h10C0;
  parameter logic [15:0] HANDOVER_RESET = 16'h0188;
  parameter logic [15:0] BAND_RESET     = 16'h0040;
  parameter logic [15:0] FINE_RESET     = 16'h2000;
  parameter int          ENABLE_WAIT    = 16;

  localparam int PERIOD = 4000;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [5:0]  count = '0;
  logic [6:0]  band;
  logic [62:0] fine;
  logic        en, lock;
  logic [15:0] prdata;
  logic        pready;

  echlock_logic #(
    .CTRL_RESET(CTRL_RESET), .GAIN_RESET(GAIN_RESET), .HANDOVER_RESET(HANDOVER_RESET),
    .BAND_RESET(BAND_RESET), .FINE_RESET(FINE_RESET), .ENABLE_WAIT(ENABLE_WAIT)
  ) dut (
    .ref_clk, .rst_n, .early, .count, .band, .fine, .en, .lock,
    .pclk(1'b0), .presetn(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0),
    .paddr(6'd0), .pwdata(16'd0), .prdata, .pready
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  initial begin : replay
    integer stimulus, output_file, fields, pin_early, pin_count, cycles;

    stimulus = $fopen("stimulus.txt", "r");
    output_file = $fopen("outputs.txt", "w");
    if (stimulus == 0 || output_file == 0) begin
      $display("FAIL: cannot open the stimulus or output file");
      $finish;
    end

    // release rst_n between edges and wait for the synchronised reset
    #(PERIOD + PERIOD / 4);
    rst_n = 1'b1;
    wait (dut.ref_rst_n === 1'b1);
    #(PERIOD / 8);

    cycles = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d\n", pin_early, pin_count);
      if (fields != 2) begin
        $display("FAIL: stimulus line %0d unreadable", cycles + 1);
        $finish;
      end
      count = 6'(pin_count);
      @(negedge ref_clk);
      #(20);
      early = pin_early[0];
      @(posedge ref_clk);
      #(10);
      $fwrite(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              band, $countones(fine), dut.filter.f_full, dut.w, lock, en,
              dut.cal_done, dut.cal_fail, dut.band_steps, dut.slip_count, dut.sequencer.state_q,
              dut.pair);
      cycles++;
      #(PERIOD / 8);
    end
    $fclose(output_file);
    $display("RESULT cycles=%0d", cycles);
    $finish;
  end

endmodule

`default_nettype wire
