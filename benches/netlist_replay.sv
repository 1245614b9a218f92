// Replay of a lock run's logic inputs into echlock_logic, RTL or routed netlist, with a dump of every output.
`timescale 1ps/1ps
`default_nettype none

module netlist_replay;

  localparam int REF_HALF     = 2000;
  localparam int PCLK_HALF    = 1000;    // 500 MHz
  localparam int PCLK_PHASE   = 250;     // keeps pclk edges off ref_clk edges
  localparam int COUNT_DELAY  = 150;     // after the rising edge
  localparam int EARLY_DELAY  = 100;     // after the falling edge
  localparam int REF_SAMPLE   = 1000;    // after the rising edge
  localparam int PCLK_SAMPLE  = 1500;    // after the pclk rising edge
  localparam int APB_DELAY    = 200;
  localparam int WINDOW_PHASE = 3000;    // window edges, after a rising edge
  localparam int ENABLE_WAIT  = 16;      // the logic top's default
  localparam int POLL_CYCLES  = 16;
  localparam int APB_LIMIT    = 64;      // pclk cycles an access may take
  localparam int MAX_ROWS     = 4096;
  localparam int SETUP_CYCLES = 1000;    // reference cycles before the replay at most

  localparam logic [5:0] ADDR_CTRL      = 6'h00;
  localparam logic [5:0] ADDR_GAIN      = 6'h04;
  localparam logic [5:0] ADDR_HANDOVER  = 6'h08;
  localparam logic [5:0] ADDR_BAND      = 6'h0C;
  localparam logic [5:0] ADDR_FINE      = 6'h10;
  localparam logic [5:0] ADDR_STATUS    = 6'h14;
  localparam logic [5:0] ADDR_GAIN_LOCK = 6'h18;
  localparam logic [5:0] ADDR_DTC       = 6'h24;

  // DUT
  logic        ref_clk = 1'b0, rst_n = 1'b0, early = 1'b0;
  logic [5:0]  count = '0;
  logic        pclk = 1'b0, presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  wire  [6:0]  band;
  wire  [62:0] fine;
  wire         en, lock;
  wire  [9:0]  dtc_code;
  wire  [15:0] prdata;
  wire         pready;

  echlock_logic dut (
    .ref_clk, .rst_n, .early, .count, .band, .fine, .en, .lock, .dtc_code,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready
  );

  always #REF_HALF ref_clk = ~ref_clk;

  initial begin
    #PCLK_PHASE;
    forever #PCLK_HALF pclk = ~pclk;
  end

  // ARGUMENTS
  logic [15:0] ctrl_word, gain_word, gain_lock_word, handover_word, band_word, fine_word;
  logic [6:0]  rows [MAX_ROWS];           // {early, count}
  int          row_count, window_row;
  string       stimulus, dump_path, vcd_path;
  logic [4:0]  ratio;
  int          dump;

  function automatic void need(input bit found, input string name);
    if (!found) begin
      $display("netlist_replay: no +%s", name);
      $fatal(1);
    end
  endfunction

  initial begin
    need($value$plusargs("stimulus=%s", stimulus), "stimulus");
    need($value$plusargs("rows=%d", row_count), "rows");
    need($value$plusargs("window=%d", window_row), "window");
    need($value$plusargs("dump=%s", dump_path), "dump");
    need($value$plusargs("ctrl=%h", ctrl_word), "ctrl");
    need($value$plusargs("gain=%h", gain_word), "gain");
    need($value$plusargs("gain_lock=%h", gain_lock_word), "gain_lock");
    need($value$plusargs("handover=%h", handover_word), "handover");
    need($value$plusargs("band=%h", band_word), "band");
    need($value$plusargs("fine=%h", fine_word), "fine");
    if (!$value$plusargs("vcd=%s", vcd_path)) vcd_path = "";
    if (row_count < 1 || row_count > MAX_ROWS || window_row < 0 || window_row >= row_count) begin
      $display("netlist_replay: %0d rows with the window from row %0d", row_count, window_row);
      $fatal(1);
    end
    $readmemh(stimulus, rows, 0, row_count - 1);
    for (int k = 0; k < row_count; k++)
      if ($isunknown(rows[k])) begin
        $display("netlist_replay: stimulus row %0d unreadable", k);
        $fatal(1);
      end
    ratio = ctrl_word[7:3];
    dump = $fopen(dump_path, "w");
    if (dump == 0) begin
      $display("netlist_replay: cannot write %s", dump_path);
      $fatal(1);
    end
    $fwrite(dump, "# echlock_logic outputs, ref lines once a reference cycle, apb lines once a pclk cycle\n");
  end

  // RESET
  // Both resets are released together between clock edges. Dumps start with
  // the first edge of each clock after the release.
  logic released = 1'b0;

  initial begin
    #(5 * 2 * REF_HALF + 700);
    rst_n   = 1'b1;
    presetn = 1'b1;
    released = 1'b1;
  end

  // REPLAY
  // Row k of the stimulus is the lock run's cycle whose rising edge falls
  // ENABLE_WAIT + k edges after en rises, where the sequencer enters tracking
  // exactly as the co-simulated logic did with no wait. Before row 0 the
  // count runs freely at N a cycle, and the rows' counts are offset to carry
  // on from it: the logic uses count differences only, so these are the run's.
  int         ref_cycle = -1;
  int         track_edge = -1;
  int         last_edge = -1;
  logic [5:0] free_count = '0;
  logic [5:0] offset = '0;

  function automatic int row_for(input int edge_number);
    return (track_edge < 0) ? -1 : edge_number - track_edge;
  endfunction

  always @(posedge ref_clk) begin
    if (released) begin
      ref_cycle = ref_cycle + 1;
      #COUNT_DELAY;
      if (row_for(ref_cycle + 1) == 0)
        offset = free_count + 6'(ratio) - rows[0][5:0];
      if (row_for(ref_cycle + 1) >= 0 && row_for(ref_cycle + 1) < row_count) begin
        count = rows[row_for(ref_cycle + 1)][5:0] + offset;
      end else if (row_for(ref_cycle + 1) < 0) begin
        free_count = free_count + 6'(ratio);
        count = free_count;
      end
    end
  end

  always @(negedge ref_clk) begin
    if (released && ref_cycle >= 0) begin
      #EARLY_DELAY;
      if (row_for(ref_cycle + 1) >= 0 && row_for(ref_cycle + 1) < row_count)
        early = rows[row_for(ref_cycle + 1)][6];
      else
        early = 1'b0;
    end
  end

  // LENGTH LIMIT
  always @(posedge ref_clk) begin
    if (ref_cycle > SETUP_CYCLES + row_count) begin
      $display("netlist_replay: the replay did not end within %0d reference cycles", ref_cycle);
      $fatal(1);
    end
  end

  // REFERENCE SIDE DUMP
  always @(posedge ref_clk) begin
    if (released) begin
      #REF_SAMPLE;
      if (en && track_edge < 0) begin
        track_edge = ref_cycle + ENABLE_WAIT;
        last_edge = track_edge + row_count - 1;
      end
      $fwrite(dump, "ref %0d %b %b %b %b %b\n", ref_cycle, band, fine, en, lock, dtc_code);
    end
  end

  // APB SIDE DUMP
  int pclk_cycle = -1;

  always @(posedge pclk) begin
    if (released) begin
      pclk_cycle = pclk_cycle + 1;
      #PCLK_SAMPLE;
      $fwrite(dump, "apb %0d %h %b\n", pclk_cycle, prdata, pready);
    end
  end

  // APB ACCESSES
  logic [15:0] read_data;

  task automatic access(input logic write, input logic [5:0] address, input logic [15:0] data);
    int waited;
    @(posedge pclk) #APB_DELAY;
    psel    = 1'b1;
    pwrite  = write;
    paddr   = address;
    pwdata  = write ? data : 16'h0000;
    @(posedge pclk) #APB_DELAY;
    penable = 1'b1;
    // pready and prdata are read half a cycle before the edge that ends the
    // access, because at the edge itself the order of the testbench and the
    // netlist's flops differs between the RTL and the netlist.
    waited  = 0;
    do begin
      @(negedge pclk);
      waited++;
    end while (pready !== 1'b1 && waited < APB_LIMIT);
    if (pready !== 1'b1) begin
      $display("netlist_replay: no pready for the access at 0x%02h", address);
      $fatal(1);
    end
    read_data = prdata;
    @(posedge pclk) #APB_DELAY;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_checked(input logic [5:0] address, input logic [15:0] data, input logic [15:0] expected);
    access(1'b1, address, data);
    access(1'b0, address, 16'h0000);
    if (read_data !== expected) begin
      $display("netlist_replay: 0x%02h reads %h after writing %h", address, read_data, data);
      $fatal(1);
    end
  endtask

  logic [15:0] handover_read;

  initial begin
    wait (released);
    repeat (8) @(posedge ref_clk);

    // the configuration, with enable last
    handover_read = {(handover_word[15:11] > 5'd16) ? 5'd16 : handover_word[15:11], handover_word[10:0]};
    write_checked(ADDR_GAIN, gain_word, gain_word);
    write_checked(ADDR_GAIN_LOCK, gain_lock_word, gain_lock_word);
    write_checked(ADDR_HANDOVER, handover_word, handover_read);
    write_checked(ADDR_BAND, band_word, {9'd0, band_word[6:0]});
    access(1'b1, ADDR_FINE, fine_word);
    write_checked(ADDR_DTC, 16'h02A5, 16'h02A5);
    write_checked(ADDR_CTRL, ctrl_word, {8'd0, ctrl_word[7:0]});

    // software polls the status in lock
    forever begin
      repeat (POLL_CYCLES) @(posedge ref_clk);
      access(1'b0, ADDR_STATUS, 16'h0000);
      access(1'b0, ADDR_FINE, 16'h0000);
      access(1'b0, ADDR_BAND, 16'h0000);
    end
  end

  // ACTIVITY WINDOW AND END
  // The VCD starts at the window and the run ends with it, so that the
  // VCD's first and last times bound the window in whole reference cycles.
  initial begin
    wait (track_edge >= 0);
    wait (ref_cycle == track_edge + window_row - 1);
    #WINDOW_PHASE;
    // Depth 2 takes the ports of every cell instance, which read_vcd matches
    // to the netlist's pins. The top level's nets alone annotate only its ports.
    if (vcd_path != "") begin
      $dumpfile(vcd_path);
      $dumpvars(2, dut);
    end
    wait (ref_cycle == last_edge);
    #WINDOW_PHASE;
    $fwrite(dump, "end %0d %0d\n", ref_cycle + 1, pclk_cycle + 1);
    $fclose(dump);
    $finish;
  end

endmodule

`default_nettype wire
