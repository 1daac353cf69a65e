`timescale 1ns / 1ps

module tb_triangle;

  localparam longint BOTTOM = 28185723;       // 1.68 steps, 0.5 % down

  logic               clk     = 1'b0;
  logic               rst_n   = 1'b1;
  logic               enable  = 1'b0;
  logic               request = 1'b0;
  logic [24:0]        depth   = 25'(BOTTOM);
  logic [15:0]        ramp    = 16'd4000;
  logic signed [25:0] offset;
  logic               running;

  triangle dut (.clk(clk), .rst_n(rst_n), .enable(enable), .request(request), .depth(depth), .ramp(ramp),
                .offset(offset), .running(running));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int checks;
  int shape_failures;
  int top_failures;
  int stop_failures;
  int start_failures;
  int unknown_failures;

  function automatic int failures();
    return shape_failures + top_failures + stop_failures + start_failures + unknown_failures;
  endfunction

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // REFERENCE TRIANGLE
  // Cycle i of a period (1 to 2 R) shows the magnitude floor((i - 1) D / R) going down and
  // D - floor((i - 1 - R) D / R) coming up, so the top is 0 and the bottom D exactly.
  longint model_depth;
  longint model_ramp;
  longint position;                           // cycle in the period, 0 while stopped
  longint periods;
  longint bottoms;

  function automatic longint magnitude_at(input longint i);
    if (i - 1 <= model_ramp)
      return ((i - 1) * model_depth) / model_ramp;
    return model_depth - ((i - 1 - model_ramp) * model_depth) / model_ramp;
  endfunction

  task automatic cycle();
    longint expected;
    @(posedge clk);
    #0.5;
    checks++;
    if ($isunknown(offset) || $isunknown(running)) begin
      fail(unknown_failures, "unknown", "offset or running unknown");
      return;
    end
    if (running) begin
      position = (position == 2 * model_ramp) ? 1 : position + 1;
      if (position == 1)
        periods++;
      if (position == model_ramp + 1)
        bottoms++;
      expected = -magnitude_at(position);
      if (longint'(offset) != expected)
        fail(shape_failures, "shape", $sformatf("cycle %0d: offset %0d, expected %0d", position, offset, expected));
    end else begin
      if (position != 0 && position != 2 * model_ramp)
        fail(stop_failures, "stop", $sformatf("stopped at cycle %0d of the period", position));
      if (offset != 0)
        fail(top_failures, "top", $sformatf("offset %0d while stopped", offset));
      position = 0;
    end
  endtask

  task automatic restart(input longint new_depth, input longint new_ramp);
    @(negedge clk);
    rst_n   = 1'b0;
    enable  = 1'b0;
    request = 1'b0;
    depth   = 25'(new_depth);
    ramp    = 16'(new_ramp);
    #0.5 rst_n = 1'b1;
    model_depth = new_depth;
    model_ramp  = new_ramp;
    position    = 0;
    periods     = 0;
    bottoms     = 0;
    @(negedge clk);
    enable = 1'b1;
  endtask

  // Cycles from the request to the first step down.
  task automatic begin_spread(output int delay);
    delay = 0;
    @(negedge clk);
    request = 1'b1;
    while (!running && delay < 100) begin
      cycle();
      delay++;
    end
  endtask

  // CASES
  int     delay;
  int     count;
  longint depths[4] = '{33554431, 7, 4001, 12345678};
  longint ramps[4]  = '{4000, 3, 1, 65535};

  initial begin
    #0.5 rst_n = 1'b0;
    #1;
    checks++;
    if (offset !== '0 || running !== 1'b0)
      fail(unknown_failures, "unknown", "outputs not cleared by reset");
    rst_n = 1'b1;

    // Two periods of the default triangle, 31.25 kHz at 250 MHz
    restart(BOTTOM, 4000);
    begin_spread(delay);
    checks++;
    if (delay != 26)
      fail(start_failures, "start", $sformatf("first step %0d cycles after the request", delay));
    repeat (2 * 8000 - 1) cycle();
    checks++;
    if (periods != 2 || bottoms != 2 || position != 2 * 4000)
      fail(shape_failures, "shape", $sformatf("%0d periods and %0d bottoms in 16000 cycles", periods, bottoms));

    // Request dropped on the way down, the triangle finishes at its top
    repeat (1000) cycle();
    @(negedge clk);
    request = 1'b0;
    count = 0;
    while (running && count < 20000) begin
      cycle();
      count++;
    end
    checks++;
    if (count > 8000)
      fail(stop_failures, "stop", $sformatf("still running %0d cycles after the request fell", count));
    repeat (100) cycle();

    // Depth and period written while running take effect at the next start
    begin_spread(delay);
    @(negedge clk);
    depth = 25'd1000000;
    ramp  = 16'd100;
    repeat (8000) cycle();
    request = 1'b0;
    while (running)
      cycle();
    model_depth = 1000000;
    model_ramp  = 100;
    request = 1'b1;
    begin_spread(delay);
    repeat (1000) cycle();

    // Uneven depths and short ramps, the largest depth
    for (int i = 0; i < 4; i++) begin
      restart(depths[i], ramps[i]);
      begin_spread(delay);
      repeat (ramps[i] * 2 + 3) cycle();
      checks++;
      if (bottoms < 1)
        fail(shape_failures, "shape", $sformatf("depth %0d ramp %0d never reached the bottom", depths[i], ramps[i]));
    end

    // Loss of lock stops the triangle at once
    restart(BOTTOM, 4000);
    begin_spread(delay);
    repeat (3000) cycle();
    @(negedge clk);
    enable = 1'b0;
    @(posedge clk);
    #0.5;
    checks++;
    if (running || offset != 0)
      fail(stop_failures, "stop", "triangle still running after enable fell");
    position = 0;
    repeat (10) cycle();

    // A ramp of zero never starts
    restart(BOTTOM, 0);
    @(negedge clk);
    request = 1'b1;
    repeat (200) cycle();
    checks++;
    if (periods != 0)
      fail(start_failures, "start", "a ramp of zero started the triangle");

    $display("check shape: %0d failures", shape_failures);
    $display("check top: %0d failures", top_failures);
    $display("check stop: %0d failures", stop_failures);
    $display("check start: %0d failures", start_failures);
    $display("check unknown: %0d failures", unknown_failures);
    if (failures() == 0) begin
      $display("tb_triangle PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_triangle FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule
