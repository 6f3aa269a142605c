// Self-checking testbench of the offset trim around a behavioural filter and comparator.

`timescale 1us/1ns

module offset_trim_tb;

  // filter and DAC model, in mV
  real offset_mv;
  real lsb_mv;
  real f0_hz;
  real q_factor;
  real ref_hz;
  real out_mv;
  real slope_mv;

  logic       clk;
  logic       rst_n;
  logic       trim_start;
  logic [1:0] trim_wait;
  logic       comp;
  logic [4:0] offset_code;
  logic       half_step;
  logic       trim_done;
  logic       cmp_enable;

  int failures;
  int decisions;
  int checks;
  int unknown_outputs;
  bit running;

  offset_trim dut (.*);

  initial begin
    offset_mv = 0.0;
    lsb_mv    = 2.0;
    f0_hz     = 30.0;
    q_factor  = 0.707;
    ref_hz    = 1000.0;
    out_mv    = 0.0;
    slope_mv  = 0.0;
    clk       = 1'b0;
    running   = 1'b1;
  end

  always begin
    #(0.5e6 / ref_hz) clk = ~clk;
    if (!running) $finish;
  end

  function automatic real target_mv();
    return offset_mv - (real'(offset_code) - 16.0) * lsb_mv + (half_step ? lsb_mv / 2.0 : 0.0);
  endfunction

  // The biquad is stepped 32 times a reference period.
  always @(posedge clk) begin
    real w0;
    real h;
    w0 = 2.0 * 3.14159265358979 * f0_hz;
    h  = 1.0 / ref_hz / 32.0;
    repeat (32) begin
      slope_mv = slope_mv + h * (w0 * w0 * (target_mv() - out_mv) - w0 / q_factor * slope_mv);
      out_mv   = out_mv + h * slope_mv;
    end
  end

  // comparator, clocked through its enable
  // As in the receiver, the output is held until the enable falls and then reset 10 ns later.
  always @(posedge clk or negedge rst_n)
    if (!rst_n) comp <= 1'b0;
    else if (cmp_enable) begin
      comp <= (out_mv > 0.0);
      decisions++;
    end

  always @(negedge cmp_enable) comp <= #0.01 1'b0;

  // unknown outputs, every cycle after reset
  always @(negedge clk)
    if ($isunknown(offset_code) || $isunknown(half_step) || $isunknown(trim_done) || $isunknown(cmp_enable))
      unknown_outputs++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic settle_filter(input real level_mv);
    out_mv   = level_mv;
    slope_mv = 0.0;
  endtask

  task automatic pulse_start(input int cycles);
    @(negedge clk) trim_start = 1'b1;
    repeat (cycles) @(negedge clk);
    trim_start = 1'b0;
  endtask

  function automatic int wait_cycles();
    return 16 << trim_wait;
  endfunction

  function automatic int expected_code(input real offset);
    int code;
    code = 16;
    // nearest step, clamped to the range
    code = 16 + $rtoi($floor(offset / lsb_mv + 0.5));
    if (code > 31) code = 31;
    if (code < 0) code = 0;
    return code;
  endfunction

  task automatic run_trim(input real offset, input real start_mv, input string name);
    int limit;
    int elapsed;
    offset_mv = offset;
    settle_filter(start_mv);
    decisions = 0;
    // trim_done is valid three cycles after the start rises
    pulse_start(2);
    @(negedge clk);
    elapsed = 3;
    limit = 7 * wait_cycles() + 8;
    while (!trim_done && elapsed < limit) begin
      @(negedge clk);
      elapsed++;
    end
    check(trim_done === 1'b1, {name, ": trim_done rises"});
    check(elapsed == 6 * wait_cycles() + 3,
          $sformatf("%s: took %0d cycles, expected %0d", name, elapsed, 6 * wait_cycles() + 3));
    check(offset_code == expected_code(offset),
          $sformatf("%s: code %0d, expected %0d", name, offset_code, expected_code(offset)));
    check(half_step === 1'b0, {name, ": half step off when done"});
    check(decisions == 10, $sformatf("%s: %0d comparator decisions, expected two a bit", name, decisions));
    repeat (2 * wait_cycles()) @(negedge clk);
    check(cmp_enable === 1'b0 && decisions == 10, {name, ": comparator idle after the trim"});
    if (expected_code(offset) > 0 && expected_code(offset) < 31)
      check(out_mv <= lsb_mv / 2.0 + 0.01 && out_mv >= -lsb_mv / 2.0 - 0.01,
            $sformatf("%s: residual %.3f mV", name, out_mv));
  endtask

  initial begin
    failures = 0;
    checks = 0;
    unknown_outputs = 0;
    rst_n = 1'b0;
    trim_start = 1'b0;
    trim_wait = 2'd0;

    // reset
    repeat (3) @(negedge clk);
    check(!$isunknown(offset_code) && !$isunknown(half_step) && !$isunknown(trim_done), "outputs known in reset");
    check(offset_code == 5'd16 && !half_step && !trim_done, "reset state: code 16, half step off");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(offset_code == 5'd16 && !half_step && !trim_done, "idle after reset");

    // rounding, both signs of offset
    trim_wait = 2'd2;
    run_trim(-0.3, 0.0, "offset -0.3 mV");
    run_trim(2.2, 0.0, "offset +2.2 mV");
    run_trim(4.9, 0.0, "offset +4.9 mV");
    run_trim(0.3, 0.0, "offset +0.3 mV");
    run_trim(-2.2, 0.0, "offset -2.2 mV");
    run_trim(-4.9, 0.0, "offset -4.9 mV");

    // range ends
    run_trim(40.0, 0.0, "offset +40 mV");
    run_trim(-40.0, 0.0, "offset -40 mV");

    // every wait setting, with the reference chosen for about 50 ms a bit
    for (int setting = 0; setting < 4; setting++) begin
      trim_wait = setting[1:0];
      ref_hz = (wait_cycles() / 0.05 > 2000.0) ? 2000.0 : wait_cycles() / 0.05;
      run_trim(7.1, 0.0, $sformatf("trim_wait %0d", setting));
    end
    ref_hz = 1000.0;

    // start from a full-scale output with a slow filter at 1.4 kHz
    trim_wait = 2'd2;
    ref_hz = 1400.0;
    f0_hz = 23.0;
    run_trim(3.0, 500.0, "full-scale start, f0 23 Hz");
    ref_hz = 1000.0;
    f0_hz = 30.0;

    // start held high until done
    offset_mv = 5.3;
    settle_filter(0.0);
    @(negedge clk) trim_start = 1'b1;
    repeat (3) @(negedge clk);
    begin
      int elapsed;
      elapsed = 3;
      while (!trim_done && elapsed < 7 * wait_cycles() + 8) begin
        @(negedge clk);
        elapsed++;
      end
      check(trim_done === 1'b1, "held start: trim finishes");
      check(offset_code == expected_code(5.3), "held start: code");
    end
    repeat (5) @(negedge clk);
    check(trim_done === 1'b1 && offset_code == expected_code(5.3), "held start: no restart while held");
    trim_start = 1'b0;

    // repeat trim: done falls within three cycles of the start
    offset_mv = -6.1;
    @(negedge clk) trim_start = 1'b1;
    repeat (3) @(negedge clk);
    check(trim_done === 1'b0 && half_step === 1'b1 && offset_code == 5'd16, "repeat trim: done cleared, code 16");
    trim_start = 1'b0;
    while (!trim_done) @(negedge clk);
    check(offset_code == expected_code(-6.1), "repeat trim: code");

    // a start in the middle of a trim restarts from code 16
    offset_mv = 9.3;
    pulse_start(2);
    repeat (3 * wait_cycles()) @(negedge clk);
    pulse_start(2);
    repeat (2) @(negedge clk);
    check(offset_code == 5'd16 && half_step && !trim_done, "restart: back to code 16");
    while (!trim_done) @(negedge clk);
    check(offset_code == expected_code(9.3), "restart: code");

    // reset during a trim
    pulse_start(2);
    repeat (wait_cycles() + 5) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(offset_code == 5'd16 && !half_step && !trim_done, "reset aborts a trim");
    @(negedge clk) rst_n = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    running = 1'b0;
    @(posedge clk);
    $finish;
  end

endmodule
