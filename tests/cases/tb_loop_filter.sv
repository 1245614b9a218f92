// Self-checking testbench for the loop filter.
`timescale 1ps/1ps
`default_nettype none

module tb_loop_filter;

  localparam int PERIOD = 4000;
  localparam real LSB = 1.0 / 16384.0;    // F units

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic [5:0]  count = '0;
  logic [4:0]  ratio = 5'd18;
  logic [7:0]  k_p = '0;
  logic [7:0]  k_i = '0;
  logic [7:0]  k_p_lock = '0;
  logic [7:0]  k_i_lock = '0;
  logic [7:0]  scale_acquire = 8'd64;
  logic [7:0]  scale_lock = 8'd64;
  logic        pair = 1'b0;
  logic        acquire_change;
  logic [2:0]  k_i_shift = '0;
  logic [5:0]  m = 6'd8;
  logic [4:0]  threshold = 5'd6;
  logic        hold = 1'b0;
  logic        land = 1'b0;
  logic [13:0] f_load = 14'd8192;
  logic [4:0]  w_load = 5'd16;
  logic        weight_zero = 1'b0;
  logic        jump_check = 1'b0;
  logic [5:0]  count_delta;
  logic        count_valid, slip, jump, count_slow, count_fast, clip_high, clip_low;
  logic        balanced, early_before;
  logic [13:0] integral, f_current;
  logic signed [11:0] proportional;
  logic [62:0] fine;
  logic [4:0]  w;

  int codes [6] = '{0, 1, 31, 37, 62, 63};
  int checks = 0;
  int failures = 0;

  echlock_loop_filter dut (.*);

  // As the register block does, a change of GAIN or of the acquisition scale is
  // flagged in the edge that takes it, and the products follow one edge later.
  logic [23:0] acquire_last = '0;
  always @(posedge ref_clk) acquire_last <= {k_p, k_i, scale_acquire};
  assign acquire_change = ({k_p, k_i, scale_acquire} != acquire_last);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // HELPERS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // Icarus returns a wrong $isunknown for some wide concatenations, so the
  // outputs are checked through a reduction instead.
  function automatic bit outputs_known();
    return (^{fine, w, f_current}) !== 1'bx;
  endfunction

  function automatic logic [62:0] thermometer(input int code);
    logic [62:0] bits;
    for (int k = 0; k < 63; k++) bits[k] = (code > k);
    return bits;
  endfunction

  function automatic int ones(input logic [62:0] bits);
    int total = 0;
    for (int k = 0; k < 63; k++) total += bits[k];
    return total;
  endfunction

  // Fixed-seed generator, so every run draws the same cases
  int unsigned random_state = 32'd12345;

  function automatic int random_draw(input int range);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return int'(random_state[30:16]) % range;
  endfunction

  function automatic real f_value();
    return real'(dut.f_full) * LSB;
  endfunction

  function automatic real i_value();
    return real'(dut.i_state) * LSB;
  endfunction

  // One reference cycle: the capture register moves 150 ps after the rising
  // edge, early moves 20 ps after the falling edge, and the filter takes both
  // at the next rising edge. It uses early at once and the count at the edge
  // after. Returns 10 ps after that edge.
  task automatic cycle(input logic sample_early, input int count_step);
    #(140);
    count = count + 6'(count_step);
    @(negedge ref_clk);
    #(20);
    early = sample_early;
    @(posedge ref_clk);
    #(10);
  endtask

  // Reset, load F and w for one cycle, then three cycles with c = N and
  // early = 0 so that the count difference is valid and the sign history is +1.
  task automatic restart(input int f_word, input int w_start, input int kp, input int ki);
    @(negedge ref_clk);
    rst_n = 1'b0;
    k_p = 8'(kp);
    k_i = 8'(ki);
    early = 1'b0;
    #(PERIOD / 4);
    check(outputs_known(), "no unknown output in reset");
    check(fine == thermometer(32), "fine follows F_RESET in reset");
    check(w == 5'd0, "w is 0 in reset");
    rst_n = 1'b1;
    f_load = 14'(f_word);
    w_load = 5'(w_start);
    hold = 1'b1;
    @(posedge ref_clk);
    #(10);
    hold = 1'b0;
    check(fine == thermometer(f_word / 256), "fine follows the load");
    check(w == ((w_start > 16) ? 5'd16 : 5'(w_start)), "w follows the load");
    repeat (3) cycle(1'b0, ratio);
  endtask

  // Random signs and counts near N, each update compared with the update
  // equation evaluated in real arithmetic, as an integral and a proportional part
  task automatic random_updates(input int kp, input int ki, input int w_start);
    int sign_history [4];
    int s, c, c_used, w_used, n_ratio;
    logic e;
    real expected, part_integral, part_proportional;

    restart(32 * 256, w_start, kp, ki);
    n_ratio = ratio;
    part_integral = i_value();
    for (int k = 0; k < 4; k++) sign_history[k] = 1;
    c_used = n_ratio;
    for (int k = 0; k < 300; k++) begin
      e = random_draw(2);
      c = n_ratio + ((random_draw(5) == 0) ? random_draw(3) - 1 : 0);
      s = e ? -1 : 1;
      w_used = (c_used != n_ratio) ? 0 : w;
      part_integral = part_integral + (16 - w_used) / 16.0 * 2 * kp / 256.0 * (n_ratio - c_used) + ki / 256.0 * s;
      if (part_integral < 0.0) part_integral = 0.0;
      if (part_integral > 63.0) part_integral = 63.0;
      part_proportional = kp / 256.0 * ((16 - w_used) / 16.0 * (s + sign_history[0] + sign_history[1] + sign_history[2]) / 4.0
                                        + w_used / 16.0 * s);
      expected = part_integral + part_proportional;
      if (expected < 0.0) expected = 0.0;
      if (expected > 63.0) expected = 63.0;
      cycle(e, c);
      check(i_value() == part_integral,
            $sformatf("random cycle %0d, gains %0d %0d: integral %f, model %f", k, kp, ki, i_value(), part_integral));
      check(f_value() == expected,
            $sformatf("random cycle %0d, gains %0d %0d: F %f, model %f", k, kp, ki, f_value(), expected));
      sign_history[3] = sign_history[2];
      sign_history[2] = sign_history[1];
      sign_history[1] = sign_history[0];
      sign_history[0] = s;
      c_used = c;
    end
  endtask

  // RESET
  initial begin : main
    real previous, change;
    int total;

    // Reset falls after time zero, so that every flop sees the edge.
    #(1);
    rst_n = 1'b0;

    #(PERIOD / 3);
    check(outputs_known(), "no unknown output at time zero in reset");
    check(fine == thermometer(32), "fine at F_RESET in reset");
    rst_n = 1'b1;
    @(posedge ref_clk);
    #(10);
    check(outputs_known(), "no unknown output after reset");
    check((^dut.i_state) !== 1'bx, "F known after reset");

    // FIRST DIFFERENCE IS IGNORED
    // The counter holds an arbitrary value out of reset.
    restart(32 * 256, 0, 16, 0);
    rst_n = 1'b0;
    count = 6'd37;
    #(PERIOD);
    rst_n = 1'b1;
    @(posedge ref_clk);
    #(10);
    previous = i_value();
    repeat (2) cycle(1'b0, ratio);
    check(i_value() == previous, "first count differences after reset do not act");
    check(w == 5'd0, "no slip seen on the first difference");

    // THERMOMETER
    foreach (codes[i]) begin
      restart(codes[i] * 256, 16, 0, 0);
      repeat (4) begin
        cycle(i % 2, ratio);
        check(fine == thermometer(codes[i]), $sformatf("thermometer at code %0d", codes[i]));
      end
    end

    // DELTA-SIGMA MEAN
    restart(20 * 256 + 77, 16, 0, 0);
    total = 0;
    repeat (256) begin
      cycle(1'b0, ratio);
      total += ones(fine);
      check(ones(fine) == 20 || ones(fine) == 21, "delta-sigma stays within one code");
    end
    check(total == 256 * 20 + 77, $sformatf("delta-sigma sum %0d over 256 cycles", total));

    // PHASE PATH
    // w = 16, k_p = 16: early after late moves F by -2 k_p / 256.
    restart(32 * 256, 16, 16, 0);
    previous = f_value();
    cycle(1'b1, ratio);
    change = f_value() - previous;
    check(change == -32.0 / 256.0, $sformatf("phase path change %f after early", change));
    previous = f_value();
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == 32.0 / 256.0, $sformatf("phase path change %f after late", change));
    previous = f_value();
    cycle(1'b0, ratio);
    check(f_value() == previous, "phase path holds on equal signs");

    // INTEGRAL PATH
    restart(32 * 256, 16, 0, 10);
    previous = f_value();
    cycle(1'b1, ratio);
    change = f_value() - previous;
    check(change == -10.0 / 256.0, $sformatf("integral change %f after early", change));
    previous = f_value();
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == 10.0 / 256.0, $sformatf("integral change %f after late", change));

    // FREQUENCY PATH
    // w = 0, k_p = 16: one count above N moves F by -2 k_p / 256, an edge later.
    restart(32 * 256, 0, 16, 0);
    previous = f_value();
    cycle(1'b0, ratio + 1);
    check(f_value() == previous, "count above N waits an edge");
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == -32.0 / 256.0, $sformatf("count above N gives change %f", change));
    previous = f_value();
    cycle(1'b0, ratio - 2);
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == 64.0 / 256.0, $sformatf("two counts below N give change %f", change));

    // The averaged sign: each of four early cycles after late ones gives
    // 2 k_p (-2 / 8), and the fifth, with s[n] = s[n-4], gives nothing.
    restart(32 * 256, 0, 16, 0);
    repeat (4) cycle(1'b0, ratio);
    repeat (4) begin
      previous = f_value();
      cycle(1'b1, ratio);
      change = f_value() - previous;
      check(change == -8.0 / 256.0, $sformatf("averaged sign change %f after early", change));
    end
    previous = f_value();
    cycle(1'b1, ratio);
    check(f_value() == previous, "averaged sign holds while s[n] = s[n-4]");
    previous = f_value();
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == 8.0 / 256.0, $sformatf("averaged sign change %f after late", change));

    // CLIPPING
    // The largest gains and count errors must clip, never wrap.
    restart(63 * 256, 0, 255, 0);
    repeat (3) cycle(1'b0, ratio - 5);
    check(dut.i_state == 20'(63 * 16384) && dut.f_full == 20'(63 * 16384), "F clips at 63.0");
    check(fine == thermometer(63), "fine code 63 at the top");
    // The count term's error is limited to 7, so the largest error moves the
    // integral by 7 times 128 K_P, plus the integral step.
    restart(32 * 256, 0, 255, 0);
    cycle(1'b0, 0);
    cycle(1'b0, ratio);
    check(dut.i_state == 20'(32 * 16384 + 7 * 128 * 255), "count error limited to 7 below N");
    restart(56 * 256, 0, 255, 255);
    cycle(1'b0, 0);
    cycle(1'b0, ratio);
    check(dut.i_state == 20'(63 * 16384) && dut.f_full == 20'(63 * 16384), "largest count error below N clips at 63.0");
    restart(0, 0, 255, 0);
    // early signs make the proportional part negative, so F itself reaches zero
    repeat (4) cycle(1'b1, ratio + 5);
    check(dut.i_state == 0 && dut.f_full == 0, "F clips at zero");
    check(fine == '0, "fine code 0 at the bottom");
    restart(32 * 256, 0, 255, 255);
    repeat (4) cycle(1'b1, 63);
    check(dut.i_state == 0 && dut.f_full == 0, "largest count error above N clips at zero");

    // HANDOVER
    // Alternating signs keep the 16-cycle sum within the threshold once the
    // reset history has left the window, and w then rises every M cycles.
    begin
      int last_step, steps, cycle_index;
      logic [4:0] w_before;

      restart(32 * 256, 0, 0, 0);
      check(w == 5'd0, "w starts at the frequency loop");
      last_step = -1;
      steps = 0;
      for (cycle_index = 0; cycle_index < 200; cycle_index++) begin
        w_before = w;
        // the scaled gains follow a change two edges later, so K_P for the slip below is set early
        if (cycle_index == 198) k_p = 8'd16;
        cycle(cycle_index % 2, ratio);
        if (w != w_before) begin
          check(w == w_before + 1, $sformatf("w steps by one, %0d to %0d", w_before, w));
          if (last_step >= 0)
            check(cycle_index - last_step == 8, $sformatf("w change after %0d cycles", cycle_index - last_step));
          last_step = cycle_index;
          steps++;
        end
      end
      check(steps == 16 && w == 5'd16, $sformatf("w reaches 16 in %0d steps", steps));

      // Slip at full weight: F moves by the full frequency change and w drops
      // in the update that takes the count.
      cycle(1'b1, ratio + 1);
      check(w == 5'd16, "w holds while the count waits an edge");
      previous = f_value();
      cycle(1'b1, ratio);
      change = f_value() - previous;
      check(w == 5'd0, "slip sets w to 0 at once");
      // count term -2 k_p, and the proportional part goes from k_p s[n-1] at full weight
      // to k_p (s[n] + s[n-1] + s[n-2] + s[n-3]) / 4 = k_p (-1 - 1 - 1 + 1) / 4
      check(change == -24.0 / 256.0, $sformatf("slip update %f at full weight", change));
    end

    // GAIN PAIR
    // w = 16 with the lock pair: K_P 48 and K_I 6 move F by 2 48 / 256 + 6 / 256
    // after early. A slip in the same update takes the acquisition pair.
    restart(32 * 256, 16, 16, 4);
    k_p_lock = 8'd48;
    k_i_lock = 8'd6;
    pair = 1'b1;
    repeat (4) cycle(1'b0, ratio);
    previous = f_value();
    cycle(1'b1, ratio);
    change = f_value() - previous;
    check(change == -102.0 / 256.0, $sformatf("lock pair change %f after early", change));
    previous = f_value();
    cycle(1'b0, ratio);
    change = f_value() - previous;
    check(change == 102.0 / 256.0, $sformatf("lock pair change %f after late", change));
    cycle(1'b0, ratio - 1);
    previous = f_value();
    cycle(1'b0, ratio);
    change = f_value() - previous;
    // Acquisition pair at w = 0: count term 2 16, integral 4, and the
    // proportional part goes from 48 (lock pair, w = 16) to 16 (1 + 1 + 1 - 1) / 4.
    check(change == -4.0 / 256.0, $sformatf("slip update %f with the lock pair set", change));
    pair = 1'b0;
    k_p_lock = '0;
    k_i_lock = '0;

    // GAIN SCALE
    // K_P 16 and K_I 3 at a scale of 96/64 are 24 and 4.5 in 1/256 of a code, so early
    // after late at w = 16 moves F by -(2 24 + 4.5) / 256, K_I's half included.
    restart(32 * 256, 16, 16, 3);
    scale_acquire = 8'd96;
    repeat (4) cycle(1'b0, ratio);
    previous = f_value();
    cycle(1'b1, ratio);
    change = f_value() - previous;
    check(change == -52.5 / 256.0, $sformatf("scaled change %f after early", change));
    // the lock pair takes its own scale: 48 and 6 at 32/64 give 24 and 3
    k_p_lock = 8'd48;
    k_i_lock = 8'd6;
    scale_lock = 8'd32;
    pair = 1'b1;
    repeat (2) cycle(1'b0, ratio);
    previous = f_value();
    cycle(1'b1, ratio);
    change = f_value() - previous;
    check(change == -51.0 / 256.0, $sformatf("lock pair's scaled change %f after early", change));
    pair = 1'b0;
    k_p_lock = '0;
    k_i_lock = '0;
    scale_acquire = 8'd64;
    scale_lock = 8'd64;

    // Constant signs exceed the threshold, so w holds.
    restart(32 * 256, 0, 0, 0);
    repeat (64) cycle(1'b1, ratio);
    check(w == 5'd0, "w holds while the sign sum exceeds the threshold");

    // Counts off by one every seventh cycle keep w at zero.
    restart(32 * 256, 0, 0, 0);
    for (int k = 0; k < 64; k++) cycle(k % 2, (k % 7 == 6) ? ratio + 1 : ratio);
    check(w == 5'd0, "w holds with a slip every seventh cycle");

    // RANDOM UPDATES AGAINST A REAL-VALUED MODEL
    random_updates(7, 3, 8);
    random_updates(250, 200, 16);

    $display("RESULT checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Any unknown output after reset is a failure.
  always @(posedge ref_clk) begin
    #(50);
    if (rst_n && !outputs_known()) begin
      failures++;
      $display("FAIL: unknown output at %0t", $time);
    end
  end

endmodule

`default_nettype wire
