`timescale 1ns / 1ps

module tb_spread_select;

  localparam int     PHASES = 21;
  localparam longint ONE    = 64'sd1 << 24;
  localparam longint BOTTOM = -64'sd28185723;  // -1.68 steps, down-spread
  localparam longint CENTRE = 64'sd14092861;   // 0.84 steps, centre-spread
  localparam longint RAMP   = 4000;

  logic               clk           = 1'b0;
  logic               rst_n         = 1'b1;
  logic               spread_enable = 1'b0;
  logic signed [25:0] offset        = '0;
  logic [4:0]         sel;

  spread_select dut (.clk(clk), .rst_n(rst_n), .spread_enable(spread_enable), .offset(offset), .sel(sel));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int     checks;
  int     unknown_failures;
  int     step_failures;
  int     hold_failures;
  int     first_sum_failures;
  int     second_sum_failures;
  int     reset_failures;
  longint phase;                              // unwrapped select, in steps
  longint expected;                           // sum of the offsets applied, in units of 2**-24
  longint pending;                            // offset taken at the last edge, applied at the next
  bit     pending_valid;
  longint second_sum;
  int     previous_sel;
  int     moves;
  int     step_low;
  int     step_high;

  function automatic int failures();
    return unknown_failures + step_failures + hold_failures + first_sum_failures
         + second_sum_failures + reset_failures;
  endfunction

  task automatic report(input string check, input string message);
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // RESET
  task automatic restart();
    @(negedge clk);
    rst_n         = 1'b0;
    spread_enable = 1'b0;
    offset        = '0;
    #0.5;
    checks++;
    if (sel !== 5'd0) begin
      reset_failures++;
      report("reset", $sformatf("sel = %b during reset", sel));
    end
    @(negedge clk);
    rst_n         = 1'b1;
    phase         = 0;
    expected      = 0;
    pending       = 0;
    pending_valid = 1'b0;
    second_sum    = 0;
    previous_sel  = 0;
  endtask

  // ONE REFERENCE CYCLE
  task automatic cycle(input longint value, input logic on);
    int     k;
    longint error;
    @(negedge clk);
    offset        = 26'(value);
    spread_enable = on;
    @(posedge clk);
    #1;
    checks++;
    if ($isunknown(sel) || int'(sel) >= PHASES) begin
      unknown_failures++;
      report("unknown", $sformatf("sel = %b", sel));
      return;
    end

    k = (int'(sel) - previous_sel + PHASES) % PHASES;
    if (k > PHASES / 2)
      k -= PHASES;
    previous_sel = int'(sel);
    if (k != 0)
      moves++;
    checks += 3;
    if (k < -3 || k > 2) begin
      step_failures++;
      report("step", $sformatf("k = %0d", k));
    end
    if (k < step_low)
      step_low = k;
    if (k > step_high)
      step_high = k;
    if (!pending_valid && k != 0) begin
      hold_failures++;
      report("hold", $sformatf("sel moved by %0d with spread off", k));
    end

    // The phase error is the running sum of y - x in the modulator, so it stays under one step.
    // Its sum over the cycles where the modulator stepped is -a2[n], in (-1, 0].
    phase    += longint'(k);
    expected += pending;
    error     = phase * ONE - expected;
    if (error <= -ONE || error >= ONE) begin
      first_sum_failures++;
      report("first_sum", $sformatf("phase error %0d / 2**24 steps", error));
    end
    if (pending_valid) begin
      checks++;
      second_sum += error;
      if (second_sum <= -ONE || second_sum > 0) begin
        second_sum_failures++;
        report("second_sum", $sformatf("summed phase error %0d / 2**24 steps", second_sum));
      end
    end

    pending       = on ? value : 0;
    pending_valid = on;
  endtask

  task automatic constant(input longint value, input int length);
    restart();
    repeat (length) cycle(value, 1'b1);
    $display("offset %9.6f: mean step error %.2e over %0d cycles", real'(value) / real'(ONE),
             (real'(phase) - real'(expected) / real'(ONE)) / real'(length), length);
  endtask

  // RANDOM CASES
  // A plain LCG is used instead of $urandom, so that Icarus and Verilator draw the same cases.
  int unsigned seed;

  function automatic int unsigned draw();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  // CASES
  longint values[$];
  longint value;
  int     still;

  initial begin
    step_low  = 0;
    step_high = 0;
    #0.5 rst_n = 1'b0;
    #0.5;
    checks++;
    if (sel !== 5'd0) begin
      reset_failures++;
      report("reset", "sel not cleared by rst_n before the first clock");
    end

    // Spread off holds the select whatever the offset
    restart();
    repeat (1000) cycle(BOTTOM, 1'b0);
    still = moves;

    // Constant offsets over the whole range
    values = '{BOTTOM, -64'sd2 * ONE, -64'sd2 * ONE + 1, -ONE, -ONE + 1, -ONE - 1, -CENTRE, 0, 1,
               CENTRE, ONE - 1, -ONE / 3};
    foreach (values[i]) constant(values[i], 5000);

    // Down-spread triangle, two periods
    restart();
    repeat (2) begin
      for (longint n = 0; n < RAMP; n++) cycle(BOTTOM * n / RAMP, 1'b1);
      for (longint n = RAMP; n > 0; n--) cycle(BOTTOM * n / RAMP, 1'b1);
    end

    // Centre-spread triangle
    restart();
    for (longint n = 0; n < RAMP; n++) cycle(CENTRE * n / RAMP, 1'b1);
    for (longint n = RAMP; n > -RAMP; n--) cycle(CENTRE * n / RAMP, 1'b1);
    for (longint n = -RAMP; n < 0; n++) cycle(CENTRE * n / RAMP, 1'b1);

    // Stops and restarts on the down-spread triangle
    restart();
    seed = 3;
    for (longint n = 0; n < 2 * RAMP; n++) begin
      value = BOTTOM * (n < RAMP ? n : 2 * RAMP - n) / RAMP;
      cycle(value, (draw() % 8) != 0);
    end

    // Asynchronous reset in the middle of a run
    restart();
    repeat (100) cycle(BOTTOM, 1'b1);
    #0.5 rst_n = 1'b0;
    #0.1;
    checks++;
    if (sel !== 5'd0) begin
      reset_failures++;
      report("reset", "sel not cleared at once by rst_n");
    end
    rst_n = 1'b1;

    $display("check unknown: %0d failures", unknown_failures);
    $display("check step: %0d failures (k from %0d to %0d)", step_failures, step_low, step_high);
    $display("check hold: %0d failures (%0d moves in 1000 cycles with spread off)", hold_failures, still);
    $display("check first_sum: %0d failures", first_sum_failures);
    $display("check second_sum: %0d failures", second_sum_failures);
    $display("check reset: %0d failures", reset_failures);
    if (failures() == 0 && still == 0 && moves > 0) begin
      $display("tb_spread_select PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_spread_select FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule
