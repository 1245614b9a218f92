// APB register block with a four-phase handshake from pclk into the ref_clk register file.
`timescale 1ps/1ps
`default_nettype none

module echlock_registers #(
  parameter logic [15:0] CTRL_RESET      = 16'h0090,  // enable 0, auto, N 18
  parameter logic [15:0] GAIN_RESET      = 16'h10C0,  // K_I 16, K_P 192
  parameter logic [15:0] GAIN_LOCK_RESET = 16'h0240,  // K_I 2, K_P 64
  parameter logic [15:0] HANDOVER_RESET  = 16'h0188,  // start weight 0, threshold 6, M 8
  parameter logic [15:0] BAND_RESET      = 16'h0040,
  parameter logic [15:0] FINE_RESET      = 16'h2000,
  parameter logic [15:0] SERVO_RESET     = 16'h401D,  // manual scale 1, target 14/64, servo on
  parameter logic [15:0] DTC_RESET       = 16'h0000
) (
  // APB, pclk domain
  input  logic        pclk,
  input  logic        p_rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  // ref_clk domain
  input  logic        ref_clk,
  input  logic        ref_rst_n,

  // to the core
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

  // from the core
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
  output logic        gain_change,     // a write to GAIN changes its value in this edge
  output logic [9:0]  dtc_code         // changes on the falling edge of ref_clk only
);

  localparam logic [5:0] ADDR_CTRL      = 6'h00;
  localparam logic [5:0] ADDR_GAIN      = 6'h04;
  localparam logic [5:0] ADDR_HANDOVER  = 6'h08;
  localparam logic [5:0] ADDR_BAND      = 6'h0C;
  localparam logic [5:0] ADDR_FINE      = 6'h10;
  localparam logic [5:0] ADDR_STATUS    = 6'h14;
  localparam logic [5:0] ADDR_GAIN_LOCK = 6'h18;
  localparam logic [5:0] ADDR_SERVO     = 6'h1C;
  localparam logic [5:0] ADDR_SCALE     = 6'h20;
  localparam logic [5:0] ADDR_DTC       = 6'h24;

  function automatic logic [4:0] clamp_weight(input logic [4:0] value);
    return (value > 5'd16) ? 5'd16 : value;
  endfunction

  // CROSSING RESETS
  // Either reset clears the handshake on both sides at once, and each side
  // releases it on its own clock. Request and acknowledge therefore restart
  // from idle together, and a reset of one side alone can neither write nor
  // replay an access.
  logic p_cross_rst_n;     // pclk domain
  logic ref_cross_rst_n;   // ref_clk domain
  logic ref_up_p;          // ref_clk side out of reset, pclk domain
  logic both_rst_n;

  assign both_rst_n = p_rst_n & ref_rst_n;

  echlock_reset_sync p_cross_sync   (.clk(pclk),    .arst_n(both_rst_n), .rst_n(p_cross_rst_n));
  echlock_reset_sync ref_cross_sync (.clk(ref_clk), .arst_n(both_rst_n), .rst_n(ref_cross_rst_n));
  echlock_reset_sync ref_into_pclk  (.clk(pclk),    .arst_n(ref_rst_n),  .rst_n(ref_up_p));

  // HANDSHAKE SIGNALS
  // hold_* and read_hold cross between the clocks without synchronisers. They
  // are stable whenever the other side samples them, so these paths need no
  // timing of their own. The flow's constraints still time them between the
  // nearest edges of pclk and ref_clk, which is tighter than they need.
  logic        request;        // pclk domain
  logic [1:0]  ack_sync;
  logic        ack_p;
  logic [1:0]  request_sync;   // ref_clk domain
  logic        acknowledge;
  logic        serve;
  logic        serving;        // one cycle, ref_clk domain
  logic        hold_write;     // pclk domain, stable while request is high
  logic [5:0]  hold_addr;
  logic [15:0] hold_data;
  logic [15:0] read_hold;      // ref_clk domain, stable while acknowledge is high

  assign ack_p = ack_sync[1];
  assign serve = request_sync[1] && !acknowledge && !serving;

  // PCLK SIDE
  // The access is held in data flops without reset, so that neither reset
  // can move them while the ref_clk side may still be sampling them.
  logic [1:0] link_sync;
  logic       link_up;         // handshake out of reset on the pclk side
  logic [1:0] ref_ready_sync;
  logic       ref_ready;
  logic       access_done;
  logic       access_phase;
  logic       launch;

  assign link_up      = link_sync[1];
  assign ref_ready    = ref_ready_sync[1];
  assign access_phase = psel && penable && !access_done;
  assign launch       = access_phase && link_up && !request && !ack_p;

  always_ff @(posedge pclk) begin
    if (launch) begin
      hold_write <= pwrite;
      hold_addr  <= paddr;
      hold_data  <= pwdata;
    end
  end

  always_ff @(posedge pclk or negedge p_cross_rst_n) begin
    if (!p_cross_rst_n) begin
      link_sync <= 2'b00;
      ack_sync  <= 2'b00;
      request   <= 1'b0;
    end else begin
      link_sync <= {link_sync[0], 1'b1};
      ack_sync  <= {ack_sync[0], acknowledge};
      if (request && ack_p)
        request <= 1'b0;
      else if (launch)
        request <= 1'b1;
    end
  end

  // An access made while the ref_clk side is in reset completes at once with
  // no effect and reads 0. After a reset of the pclk side alone the access
  // waits for the handshake instead, so that it is not lost. ref_ready_sync
  // therefore resets to 1, and a real 0 reaches it two cycles later.
  always_ff @(posedge pclk or negedge p_rst_n) begin
    if (!p_rst_n) begin
      ref_ready_sync <= 2'b11;
      access_done    <= 1'b0;
      prdata         <= '0;
    end else begin
      ref_ready_sync <= {ref_ready_sync[0], ref_up_p};
      access_done    <= 1'b0;
      if (request && ack_p) begin
        access_done <= 1'b1;
        prdata      <= read_hold;
      end else if (access_phase && !ref_ready && !request) begin
        access_done <= 1'b1;
        prdata      <= '0;
      end
    end
  end

  assign pready = access_done;

  // REF_CLK SIDE
  // The access is carried out one cycle after the request is seen, from
  // serving, which only the ref_clk side's own reset clears. A pclk reset that
  // clears the crossing on the edge of a write then leaves the write whole or
  // not done, never torn across the register bits.
  always_ff @(posedge ref_clk or negedge ref_cross_rst_n) begin
    if (!ref_cross_rst_n) begin
      request_sync <= 2'b00;
      acknowledge  <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (serving)
        acknowledge <= 1'b1;
      else if (!request_sync[1])
        acknowledge <= 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      serving <= 1'b0;
    else
      serving <= serve;
  end

  // REGISTER FILE
  logic [15:0] ctrl_value;
  logic [15:0] gain_value;
  logic [15:0] gain_lock_value;
  logic [15:0] handover_value;
  logic [15:0] status_value;
  logic [15:0] servo_value;
  logic [15:0] read_value;
  logic        write_ctrl, write_gain, write_gain_lock, write_handover, write_band, write_fine;
  logic        write_servo, write_dtc;
  logic        ctrl_restart;
  logic        auto_mode;

  assign write_ctrl      = serving && hold_write && (hold_addr == ADDR_CTRL);
  assign write_gain      = serving && hold_write && (hold_addr == ADDR_GAIN);
  assign write_gain_lock = serving && hold_write && (hold_addr == ADDR_GAIN_LOCK);
  assign write_handover  = serving && hold_write && (hold_addr == ADDR_HANDOVER);
  assign write_band      = serving && hold_write && (hold_addr == ADDR_BAND);
  assign write_fine      = serving && hold_write && (hold_addr == ADDR_FINE);
  assign write_servo     = serving && hold_write && (hold_addr == ADDR_SERVO);
  assign write_dtc       = serving && hold_write && (hold_addr == ADDR_DTC);

  assign gain_change  = write_gain && (hold_data != {k_i, k_p});
  assign auto_mode    = (mode == 2'd0) || (mode == 2'd3);
  assign ctrl_restart = hold_data[8] || (hold_data[2:1] != mode) || (hold_data[7:3] != ratio);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      enable        <= CTRL_RESET[0];
      mode          <= CTRL_RESET[2:1];
      ratio         <= CTRL_RESET[7:3];
      k_p           <= GAIN_RESET[7:0];
      k_i           <= GAIN_RESET[15:8];
      k_p_lock      <= GAIN_LOCK_RESET[7:0];
      k_i_lock      <= GAIN_LOCK_RESET[15:8];
      m             <= HANDOVER_RESET[5:0];
      threshold     <= HANDOVER_RESET[10:6];
      w_start       <= clamp_weight(HANDOVER_RESET[15:11]);
      band_override <= BAND_RESET[6:0];
      fine_override <= FINE_RESET[13:0];
      servo_enable  <= SERVO_RESET[0];
      servo_target  <= SERVO_RESET[6:1];
      manual_scale  <= SERVO_RESET[15:8];
      restart       <= 1'b0;
    end else begin
      restart <= (write_ctrl && ctrl_restart) || write_band || (write_fine && !auto_mode);

      if (write_ctrl) begin
        enable <= hold_data[0];
        mode   <= hold_data[2:1];
        ratio  <= hold_data[7:3];
      end
      if (write_gain) begin
        k_p <= hold_data[7:0];
        k_i <= hold_data[15:8];
      end
      if (write_gain_lock) begin
        k_p_lock <= hold_data[7:0];
        k_i_lock <= hold_data[15:8];
      end
      if (write_handover) begin
        m         <= hold_data[5:0];
        threshold <= hold_data[10:6];
        w_start   <= clamp_weight(hold_data[15:11]);
      end
      if (write_band) band_override <= hold_data[6:0];
      if (write_fine) fine_override <= hold_data[13:0];
      if (write_servo) begin
        servo_enable <= hold_data[0];
        servo_target <= hold_data[6:1];
        manual_scale <= hold_data[15:8];
      end
    end
  end

  // DTC CODE
  // The DTC times the rising edge of the reference, so its code changes only
  // on the falling edge, when no timing edge is inside the cell. The write
  // strobe is held from the rising edge, half a period before.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      dtc_code <= DTC_RESET[9:0];
    else if (write_dtc)
      dtc_code <= hold_data[9:0];
  end

  // READ DATA
  // Captured in the ref_clk domain in the same edge that raises the
  // acknowledge, so the pclk side never samples a moving value.
  assign ctrl_value      = {8'd0, ratio, mode, enable};
  assign gain_value      = {k_i, k_p};
  assign gain_lock_value = {k_i_lock, k_p_lock};
  assign handover_value  = {w_start, threshold, m};
  assign status_value    = {pair, slip_count, band_steps, w, cal_fail, cal_done, lock};
  assign servo_value     = {manual_scale, 1'b0, servo_target, servo_enable};

  always_comb begin
    case (hold_addr)
      ADDR_CTRL:      read_value = ctrl_value;
      ADDR_GAIN:      read_value = gain_value;
      ADDR_HANDOVER:  read_value = handover_value;
      ADDR_BAND:      read_value = {9'd0, band};
      ADDR_FINE:      read_value = {2'd0, f_current};
      ADDR_STATUS:    read_value = status_value;
      ADDR_GAIN_LOCK: read_value = gain_lock_value;
      ADDR_SERVO:     read_value = servo_value;
      ADDR_SCALE:     read_value = {scale_lock, scale_acquire};
      ADDR_DTC:       read_value = {6'd0, dtc_code};
      default:        read_value = '0;
    endcase
  end

  always_ff @(posedge ref_clk) begin
    if (serving)
      read_hold <= hold_write ? 16'd0 : read_value;
  end

endmodule

`default_nettype wire
