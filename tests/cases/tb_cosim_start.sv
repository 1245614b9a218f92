// Drives the co-simulation wrapper as ngspice does at the start of a lock run.
`timescale 1ps/1ps
`default_nettype none

module tb_cosim_start;

  logic       rst_n;
  logic       ref_clk = 1'b0;
  logic       early = 1'b1;
  logic [5:0] count = '0;
  wire [11:0] out_codes;
  wire [30:0] out_fine_high;
  wire [31:0] out_fine_low;
  wire [1:0]  out_status;

  cosim_loop #(.N(18), .BAND(95), .F_PRESET(25 * 256 + 51)) wrapper (
    .in_vec({rst_n, ref_clk, early, count}), .out_codes, .out_fine_high, .out_fine_low, .out_status
  );

  // reset released before the reference starts, then ten reference cycles
  // with the DCO ahead and the count at N
  initial begin
    #1 rst_n = 1'b0;
    #219 rst_n = 1'b1;
    #3000;
    repeat (10) begin
      ref_clk = 1'b1;
      #150 count = count + 6'd18;
      #1850 ref_clk = 1'b0;
      #2000;
    end
    $display("codes w=%0d band=%0d status=%b", out_codes[11:7], out_codes[6:0], out_status);
    $finish;
  end

endmodule

`default_nettype wire
