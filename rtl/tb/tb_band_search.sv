`timescale 1ns / 1ps

module tb_band_search;

  localparam real TARGET_GHZ = 3.99;
  localparam real COUNT_MHZ  = 15.625;        // one FB count in 256 reference cycles, at the oscillator

  logic        clk        = 1'b0;
  logic        fb_clk     = 1'b0;
  logic        rst_n      = 1'b1;
  logic        start      = 1'b0;
  logic        fixed      = 1'b0;
  logic [5:0]  fixed_band = '0;
  logic [11:0] fb_count;
  logic [5:0]  band;
  logic        busy;
  logic        done;
  logic [2:0]  status;
  logic [15:0] count;

  fb_counter #(.WIDTH(12)) counter (.ref_clk(clk), .fb_clk(fb_clk), .rst_n(rst_n), .count(fb_count));

  band_search dut (.clk(clk), .rst_n(rst_n), .start(start), .fixed(fixed), .fixed_band(fixed_band),
                   .coarse_log2(4'd7), .fine_log2(4'd8), .target(16'd8172), .fb_count(fb_count),
                   .band(band), .busy(busy), .done(done), .status(status), .count(count));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int checks;
  int band_failures;
  int status_failures;
  int count_failures;
  int time_failures;
  int nearest_cases;

  function automatic int failures();
    return band_failures + status_failures + count_failures + time_failures;
  endfunction

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // OSCILLATOR
  // Band b runs at base + slope b (GHz) with the loop open; FB is that over 16.
  real base  = 3.6;
  real slope = 0.8 / 63.0;
  bit  dead  = 1'b0;

  function automatic real frequency(input int code);
    return base + slope * real'(code);
  endfunction

  initial begin
    #1.3;
    forever begin
      if (dead) begin
        #4;
      end else begin
        fb_clk = 1'b1;
        #(8.0 / frequency(int'(band)));
        fb_clk = 1'b0;
        #(8.0 / frequency(int'(band)));
      end
    end
  end

  // ONE SEARCH
  task automatic search(input logic use_fixed, input int code, output int cycles);
    @(negedge clk);
    fixed      = use_fixed;
    fixed_band = 6'(code);
    start      = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 1;
    while (!done && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
    @(negedge clk);
    checks++;
    if (done || busy)
      fail(status_failures, "status", "done longer than one cycle, or still busy");
  endtask

  // Nearest band by the true frequency. Two bands closer in distance than two count steps may go
  // either way, so both are accepted.
  task automatic check_nearest(input string name);
    int   cycles;
    int   best;
    real  best_distance;
    real  distance;
    real  expected_count;
    search(1'b0, 0, cycles);
    best = 0;
    best_distance = 1e9;
    for (int code = 0; code < 64; code++) begin
      distance = frequency(code) - TARGET_GHZ;
      distance = distance < 0 ? -distance : distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = code;
      end
    end
    distance = frequency(int'(band)) - TARGET_GHZ;
    distance = distance < 0 ? -distance : distance;
    checks += 4;
    if (status != 3'd2)
      fail(status_failures, "status", $sformatf("%s: status %0d", name, status));
    if ((distance - best_distance) * 1000.0 > 2.0 * COUNT_MHZ)
      fail(band_failures, "band", $sformatf("%s: band %0d at %.4f GHz, nearest %0d at %.4f GHz", name,
                                            band, frequency(int'(band)), best, frequency(best)));
    if (int'(band) == best)
      nearest_cases++;
    expected_count = frequency(int'(band)) / 16.0 * 512.0 * 4.0;
    if (real'(count) < expected_count - 2.01 || real'(count) > expected_count + 2.01)
      fail(count_failures, "count", $sformatf("%s: count %0d, expected %.2f", name, count, expected_count));
    if (cycles > 4 * (128 + 8) + 3 * (256 + 8) + 4)
      fail(time_failures, "time", $sformatf("%s: search took %0d cycles", name, cycles));
  endtask

  task automatic check_end(input string name, input int expected_band, input logic [2:0] expected_status);
    int cycles;
    search(1'b0, 0, cycles);
    checks += 2;
    if (status != expected_status)
      fail(status_failures, "status", $sformatf("%s: status %0d, expected %0d", name, status, expected_status));
    if (int'(band) != expected_band)
      fail(band_failures, "band", $sformatf("%s: band %0d, expected %0d", name, band, expected_band));
  endtask

  // CASES
  int cycles;

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Bands over 3.6 to 4.4 GHz, then shifted and tilted plans
    check_nearest("nominal bands");
    for (int i = 0; i < 24; i++) begin
      base  = 3.45 + 0.013 * real'(i);
      slope = (0.6 + 0.05 * real'(i % 7)) / 63.0;
      check_nearest($sformatf("plan %0d", i));
    end

    // Coarse bands 100 MHz apart, so the nearest is clear, on either side of the target
    for (int i = 0; i < 10; i++) begin
      base  = 2.70 + 0.01 * real'(i);
      slope = 0.1;
      check_nearest($sformatf("coarse plan %0d", i));
    end
    base = 2.72;
    check_end("upper band nearer", 13, 3'd2);
    base = 2.77;
    check_end("lower band nearer", 12, 3'd2);
    base = 3.93;
    check_end("band 1 nearer", 1, 3'd2);
    base = 3.96;
    check_end("band 0 nearer", 0, 3'd2);
    slope = 0.0095;
    for (int i = 0; i < 4; i++) begin
      base = 3.39 + 0.003 * real'(i);
      check_nearest($sformatf("top plan %0d", i));
    end

    // No band brackets the target
    base  = 4.1;
    slope = 0.01;
    check_end("every band above", 0, 3'd3);
    base = 3.0;
    check_end("every band below", 63, 3'd3);
    base = 3.994;
    check_end("band 0 within a count above", 0, 3'd2);
    base = 3.986 - 0.63;
    check_end("band 63 within a count below", 63, 3'd2);

    // FB does not toggle
    dead = 1'b1;
    check_end("dead FB", 32, 3'd4);
    dead = 1'b0;

    // A fixed band is counted once
    base  = 3.6;
    slope = 0.8 / 63.0;
    search(1'b1, 45, cycles);
    checks += 3;
    if (band != 6'd45 || status != 3'd2)
      fail(band_failures, "band", $sformatf("fixed band: band %0d status %0d", band, status));
    if (cycles > 256 + 8 + 4)
      fail(time_failures, "time", $sformatf("fixed band took %0d cycles", cycles));
    if (real'(count) < frequency(45) * 128.0 - 2.01 || real'(count) > frequency(45) * 128.0 + 2.01)
      fail(count_failures, "count", $sformatf("fixed band: count %0d", count));

    $display("check band: %0d failures (%0d plans on the nearest band exactly)", band_failures, nearest_cases);
    $display("check status: %0d failures", status_failures);
    $display("check count: %0d failures", count_failures);
    $display("check time: %0d failures", time_failures);
    if (failures() == 0) begin
      $display("tb_band_search PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_band_search FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule
