`timescale 1ns / 1ps

module tb_lock_detect;

  localparam int WINDOW = 64;

  logic        clk     = 1'b0;
  logic        fb_clk  = 1'b0;
  logic        rst_n   = 1'b1;
  logic        enable  = 1'b0;
  logic [11:0] fb_count;
  logic        locked;
  logic        lost;

  fb_counter #(.WIDTH(12)) counter (.ref_clk(clk), .fb_clk(fb_clk), .rst_n(rst_n), .count(fb_count));

  lock_detect dut (.clk(clk), .rst_n(rst_n), .enable(enable), .fb_count(fb_count), .locked(locked), .lost(lost));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int checks;
  int lock_failures;
  int early_failures;
  int false_loss_failures;
  int loss_failures;
  int pulse_failures;
  int unknown_failures;

  function automatic int failures();
    return lock_failures + early_failures + false_loss_failures + loss_failures + pulse_failures
         + unknown_failures;
  endfunction

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // FB SOURCE
  // Edges sit on the rising REF edges (2 ns into each cycle) at a period of 4 ns, so a period of
  // 4.04 ns is a 1 % frequency error. Jitter moves each edge by up to the given amount.
  real period   = 4.0;
  real jitter   = 0.0;
  bit  running  = 1'b0;
  int  dropped  = 0;                          // edges still to swallow

  int unsigned seed = 5;

  function automatic int unsigned draw();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  initial begin
    real ideal;
    real when;
    forever begin
      wait (running);
      ideal = 4.0 * $ceil($realtime / 4.0) + 2.0;
      while (running) begin
        when = ideal + jitter * (real'(draw() % 2001) - 1000.0) / 1000.0;
        #(when - $realtime);
        if (dropped > 0) begin
          dropped--;
        end else begin
          fb_clk = 1'b1;
          #1.0 fb_clk = 1'b0;
        end
        ideal = ideal + period;
      end
    end
  end

  // PULSE AND UNKNOWN WATCH
  logic lost_before = 1'b0;

  always @(posedge clk) begin
    if (rst_n) begin
      if ($isunknown(locked) || $isunknown(lost))
        fail(unknown_failures, "unknown", "locked or lost unknown");
      if (lost && lost_before)
        fail(pulse_failures, "pulse", "lost held for two cycles");
    end
    lost_before <= lost;
  end

  // HELPERS
  task automatic restart();
    running = 1'b0;
    enable  = 1'b0;
    period  = 4.0;
    jitter  = 0.0;
    dropped = 0;
    @(negedge clk);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    running = 1'b1;
    repeat (10) @(posedge clk);
  endtask

  // Cycles from enable to locked, or -1 when no lock within the limit.
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int n = 1; n <= limit; n++) begin
      @(posedge clk);
      #0.1;
      if (locked) begin
        cycles = n;
        return;
      end
    end
  endtask

  task automatic wait_loss(input int limit, output int cycles);
    cycles = -1;
    for (int n = 1; n <= limit; n++) begin
      @(posedge clk);
      #0.1;
      if (lost) begin
        cycles = n;
        return;
      end
    end
  endtask

  task automatic lock_now(input string name);
    int cycles;
    @(negedge clk);
    enable = 1'b1;
    wait_lock(20 * WINDOW, cycles);
    checks++;
    if (cycles < 0)
      fail(lock_failures, "lock", $sformatf("%s: no lock", name));
    else if (cycles < 4 * WINDOW)
      fail(early_failures, "early", $sformatf("%s: locked after %0d cycles, before four windows", name, cycles));
  endtask

  // CASES
  int cycles;

  initial begin
    #0.5 rst_n = 1'b0;
    #1;
    checks++;
    if (locked !== 1'b0 || lost !== 1'b0)
      fail(unknown_failures, "unknown", "outputs not cleared by reset");
    rst_n = 1'b1;

    // FB on the REF edges locks after exactly four windows
    restart();
    @(negedge clk);
    enable = 1'b1;
    wait_lock(20 * WINDOW, cycles);
    checks++;
    if (cycles < 4 * WINDOW || cycles > 4 * WINDOW + 2)
      fail(lock_failures, "lock", $sformatf("coincident edges: locked after %0d cycles", cycles));

    // Jitter of 1.5 ns on every edge for 20000 cycles keeps the lock
    jitter = 1.5;
    wait_loss(20000, cycles);
    checks++;
    if (cycles >= 0 || !locked)
      fail(false_loss_failures, "false_loss", $sformatf("lost after %0d cycles of jitter", cycles));

    // Disable clears the lock at once
    @(negedge clk);
    enable = 1'b0;
    @(posedge clk);
    #0.1;
    checks++;
    if (locked)
      fail(loss_failures, "loss", "locked still set after disable");

    // A 1 % frequency error after lock is flagged within 250 cycles
    for (int i = 0; i < 2; i++) begin
      restart();
      lock_now("before drift");
      period = i == 0 ? 4.04 : 3.96;
      wait_loss(250, cycles);
      checks++;
      if (cycles < 0 || locked)
        fail(loss_failures, "loss", $sformatf("1 %% error at period %.2f ns not flagged", period));
      else
        $display("1 %% error at period %.2f ns flagged after %0d cycles", period, cycles);
    end

    // A 2 % error from the start never locks
    restart();
    period = 4.08;
    @(negedge clk);
    enable = 1'b1;
    wait_lock(40 * WINDOW, cycles);
    checks++;
    if (cycles >= 0)
      fail(early_failures, "early", "locked with a 2 % frequency error");

    // One missing edge in the fourth window restarts the count of equal windows
    restart();
    @(negedge clk);
    enable = 1'b1;
    repeat (3 * WINDOW + 20) @(posedge clk);
    dropped = 1;
    wait_lock(20 * WINDOW, cycles);
    checks++;
    if (cycles < 0)
      fail(lock_failures, "lock", "no lock after a missing edge");
    else if (cycles < 4 * WINDOW)
      fail(early_failures, "early", $sformatf("locked %0d cycles after a missing edge", cycles));

    // FB stopping after lock is flagged within eight cycles, and lock returns with FB
    running = 1'b0;
    wait_loss(8, cycles);
    checks++;
    if (cycles < 0)
      fail(loss_failures, "loss", "stopped FB not flagged");
    running = 1'b1;
    wait_lock(20 * WINDOW, cycles);
    checks++;
    if (cycles < 4 * WINDOW)
      fail(lock_failures, "lock", $sformatf("relock after %0d cycles", cycles));

    $display("check lock: %0d failures", lock_failures);
    $display("check early: %0d failures", early_failures);
    $display("check false_loss: %0d failures", false_loss_failures);
    $display("check loss: %0d failures", loss_failures);
    $display("check pulse: %0d failures", pulse_failures);
    $display("check unknown: %0d failures", unknown_failures);
    if (failures() == 0) begin
      $display("tb_lock_detect PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_lock_detect FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule
