`timescale 1ns / 1ps

module tb_banspread_logic;

  localparam int PHASES = 21;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        fb_clk  = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        pd;
  logic        hold;
  logic        preset;
  logic        en;
  logic [5:0]  band;
  logic        cal;
  logic [3:0]  trim;
  logic [4:0]  sel;
  logic        rstb;
  logic        locked;

  banspread_logic dut (.*);

  always #2 ref_clk = ~ref_clk;

  // CHECK COUNTERS
  int checks;
  int sequence_failures;
  int select_failures;
  int calibration_failures;
  int spread_failures;
  int apb_failures;

  function automatic int failures();
    return sequence_failures + select_failures + calibration_failures + spread_failures + apb_failures;
  endfunction

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (failures() <= 12)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // LOOP MODEL
  // With the loop open the ring runs at base + slope x BAND (GHz), plus the calibration step
  // when CAL is high. Some 200 ns after the loop closes, FB sits on the rising REF edges, with
  // a period error of drift, so that loss of lock can be forced.
  real base     = 2.576;
  real slope    = 0.73 / 16.0;                // a DAC unit, so K puts T near 6
  real cal_step = 0.73;                       // the 16-unit cell
  real drift    = 0.0;
  bit  dead     = 1'b0;

  initial begin
    real frequency;
    real closed_since;
    real next;
    closed_since = -1.0;
    forever begin
      if (dead || pd || hold) begin
        closed_since = -1.0;
        #1;
      end else if (en && !preset) begin
        if (closed_since < 0.0)
          closed_since = $realtime;
        if ($realtime - closed_since < 200.0) begin
          #1;
        end else begin
          next = 4.0 * $floor($realtime / 4.0) + 2.0;
          while (next <= $realtime)
            next += 4.0;
          #(next - $realtime);
          while (en && !preset && !dead) begin
            fb_clk = 1'b1;
            #1.5 fb_clk = 1'b0;
            #(4.0 * (1.0 + drift) - 1.5);
          end
        end
      end else begin
        closed_since = -1.0;
        frequency = base + slope * real'(band) + (cal ? cal_step : 0.0);
        fb_clk = 1'b1;
        #(8.0 / frequency);
        fb_clk = 1'b0;
        #(8.0 / frequency);
      end
    end
  end

  // APB3
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    checks++;
    if (pslverr)
      fail(apb_failures, "apb", $sformatf("write %h refused", address));
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(negedge ref_clk);
    penable = 1'b1;
    #0.5 data = prdata;
    @(negedge ref_clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // SELECT WATCH
  // Every select code is live and below 21, every move is a step of -3 to +2, and the select
  // moves only at an edge where lock was held through the cycle before.
  logic   locked_before = 1'b0;
  logic   rstb_before   = 1'b0;
  int     sel_before;
  longint phase;                              // unwrapped select
  int     moves;
  int     rstb_falls;
  int     calibrations;
  int     low_since_rstb;
  logic [3:0] state_before;

  always @(posedge ref_clk) begin
    int step;
    #0.5;
    if (rst_n) begin
      checks++;
      if ($isunknown(sel) || sel >= 5'(PHASES)) begin
        fail(select_failures, "select", $sformatf("sel = %b", sel));
      end else begin
        step = (int'(sel) - sel_before + PHASES) % PHASES;
        if (step > PHASES / 2)
          step -= PHASES;
        if (step != 0) begin
          moves++;
          if (!locked_before)
            fail(select_failures, "select", "sel moved while unlocked");
          if (step < -3 || step > 2)
            fail(select_failures, "select", $sformatf("sel stepped by %0d", step));
        end
        phase     += step;
        sel_before = int'(sel);
      end

      // RSTB is asserted at the start of every calibration
      if (rstb_before && !rstb)
        rstb_falls++;
      low_since_rstb = rstb ? low_since_rstb + 1 : 0;
      if (dut.state == 4'd4 && state_before != 4'd4) begin
        calibrations++;
        checks++;
        if (low_since_rstb > 12)
          fail(sequence_failures, "sequence", "calibration started without RSTB");
      end
    end
    locked_before = locked;
    rstb_before   = rstb;
    state_before  = dut.state;
  end

  // HELPERS
  task automatic wait_for(input int limit, output int cycles, input logic [3:0] wanted);
    cycles = 0;
    while (dut.state != wanted && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
    end
  endtask

  task automatic expect_state(input logic [3:0] wanted, input int limit, input string name);
    int cycles;
    wait_for(limit, cycles, wanted);
    checks++;
    if (dut.state != wanted)
      fail(sequence_failures, "sequence", $sformatf("%s: state %0d after %0d cycles", name, dut.state, cycles));
  endtask

  // A state reached again after a command or an event must be left first.
  task automatic expect_return(input logic [3:0] wanted, input int limit, input string name);
    int cycles;
    cycles = 0;
    while (dut.state == wanted && cycles < 10) begin
      @(negedge ref_clk);
      cycles++;
    end
    checks++;
    if (dut.state == wanted)
      fail(sequence_failures, "sequence", $sformatf("%s: state %0d never left", name, wanted));
    expect_state(wanted, limit, name);
  endtask

  // A 1 % frequency error must be flagged within 250 cycles.
  task automatic force_loss(input real error, input string name);
    int cycles;
    drift  = error;
    cycles = 0;
    while (locked && cycles < 250) begin
      @(negedge ref_clk);
      cycles++;
    end
    drift = 0.0;
    checks++;
    if (locked)
      fail(sequence_failures, "sequence", $sformatf("%s: a 1 %% error not flagged", name));
    else
      $display("%s: loss of lock flagged %0d cycles into a %.0f %% error", name, cycles, error * 100.0);
  endtask

  // CASES
  logic [31:0] value;
  int          cycles;
  longint      start_phase;

  initial begin
    // Reset
    #10;
    checks++;
    if (!(pd === 1'b1 && hold === 1'b1 && preset === 1'b1 && en === 1'b0 && rstb === 1'b0 && sel === 5'd0
          && locked === 1'b0 && cal === 1'b0))
      fail(sequence_failures, "sequence", "controls during reset");
    @(negedge ref_clk);
    rst_n = 1'b1;

    // Power-up to lock with the reset values
    wait_for(20000, cycles, 4'd8);
    $display("locked %0d cycles (%.2f us) after reset, band %0d, T = %0d", cycles, cycles * 0.004, band, trim);
    checks += 3;
    if (dut.state != 4'd8 || !locked)
      fail(sequence_failures, "sequence", "no lock after reset");
    if (cycles > 2500)
      fail(sequence_failures, "sequence", $sformatf("lock took %0d cycles", cycles));
    if (band < 6'd29 || band > 6'd33 || trim < 4'd3 || trim > 4'd5)
      fail(calibration_failures, "calibration", $sformatf("band %0d, T = %0d", band, trim));
    apb_read(8'h18, value);
    checks++;
    if (value[3:0] != 4'd8 || value[4] != 1'b1 || value[10:8] != 3'd2 || value[21:16] != band || value[27:24] != trim)
      fail(apb_failures, "apb", $sformatf("STATUS %h", value));
    repeat (100) @(negedge ref_clk);
    checks++;
    if (moves != 0)
      fail(spread_failures, "spread", "select moved with spread off");

    // One whole triangle moves the select by the mean offset times the period
    apb_write(8'h00, 32'h7);
    wait (dut.running);
    @(negedge ref_clk);
    start_phase = phase;
    repeat (8000) @(negedge ref_clk);
    checks++;
    if (phase - start_phase < -6720 - 3 || phase - start_phase > -6720 + 3)
      fail(spread_failures, "spread", $sformatf("select moved %0d steps in one period", phase - start_phase));
    $display("one spread period moved the select %0d steps", phase - start_phase);

    // Spread off finishes the triangle at its top, then the select holds
    repeat (1234) @(negedge ref_clk);
    apb_write(8'h00, 32'h3);
    wait (!dut.running);
    checks++;
    if (dut.offset != 0)
      fail(spread_failures, "spread", "spread stopped away from the top");
    repeat (3) @(negedge ref_clk);
    cycles = moves;
    repeat (500) @(negedge ref_clk);
    checks++;
    if (moves != cycles)
      fail(spread_failures, "spread", "select moved after the spread stopped");

    // Loss of lock without recalibration holds the select, and lock returns
    apb_write(8'h00, 32'h5);
    repeat (3000) @(negedge ref_clk);
    cycles = rstb_falls;
    force_loss(0.01, "no recalibration");
    repeat (100) @(negedge ref_clk);
    checks += 2;
    if (dut.state != 4'd7)
      fail(sequence_failures, "sequence", $sformatf("state %0d after loss without recalibration", dut.state));
    if (rstb_falls != cycles)
      fail(sequence_failures, "sequence", "RSTB asserted without recalibration");
    expect_return(4'd8, 2000, "relock");

    // Loss of lock with recalibration
    apb_write(8'h00, 32'h7);
    repeat (3000) @(negedge ref_clk);
    cycles = calibrations;
    force_loss(-0.01, "recalibration");
    expect_return(4'd8, 5000, "recalibration");
    checks++;
    if (calibrations != cycles + 1)
      fail(sequence_failures, "sequence", "loss of lock did not recalibrate");

    // SEL override, an illegal code first, then a legal one, then released
    repeat (2000) @(negedge ref_clk);
    apb_write(8'h04, {10'd0, 1'b1, 5'd25, 16'd0});
    wait (!dut.running);
    repeat (30) @(negedge ref_clk);
    checks++;
    if (sel != 5'd0)
      fail(select_failures, "select", $sformatf("override 25 left sel at %0d", sel));
    apb_write(8'h04, {10'd0, 1'b1, 5'd13, 16'd0});
    repeat (30) @(negedge ref_clk);
    checks++;
    if (sel != 5'd13)
      fail(select_failures, "select", $sformatf("override 13 left sel at %0d", sel));
    apb_write(8'h04, 32'h0);
    repeat (60) @(negedge ref_clk);
    checks++;
    if (sel != dut.spread_sel || !dut.running)
      fail(select_failures, "select", "spread did not resume after the override");

    // Band and trim overrides
    apb_write(8'h00, 32'h3);
    apb_write(8'h04, {19'd0, 1'b1, 4'd9, 1'b0, 1'b1, 6'd40});
    checks++;
    if (band != 6'd40 || trim != 4'd9)
      fail(calibration_failures, "calibration", $sformatf("overrides gave band %0d, T = %0d", band, trim));
    apb_write(8'h00, 32'hB);
    expect_return(4'd8, 3000, "lock with overrides");
    apb_write(8'h04, 32'h0);

    // A dead oscillator fails the calibration and leaves the loop open
    dead = 1'b1;
    apb_write(8'h00, 32'hB);
    expect_state(4'd9, 3000, "dead oscillator");
    apb_read(8'h18, value);
    checks += 2;
    if (value[10:8] != 3'd4)
      fail(calibration_failures, "calibration", $sformatf("dead oscillator: status %0d", value[10:8]));
    if (!preset || en || locked)
      fail(sequence_failures, "sequence", "loop not left open after a failed calibration");
    dead = 1'b0;

    // Every band below the target fails with BAND at the top code
    base = 1.0;
    slope = 0.02;
    apb_write(8'h00, 32'hB);
    expect_return(4'd9, 3000, "no bracket");
    apb_read(8'h18, value);
    checks++;
    if (value[10:8] != 3'd3 || band != 6'd63)
      fail(calibration_failures, "calibration", $sformatf("no bracket: status %0d, band %0d", value[10:8], band));
    base = 2.576;
    slope = 0.73 / 16.0;

    // Clearing ENABLE powers down, setting it starts again
    apb_write(8'h00, 32'h0);
    repeat (3) @(negedge ref_clk);
    checks++;
    if (!pd || !preset || en)
      fail(sequence_failures, "sequence", "disable did not power down");
    apb_write(8'h00, 32'h3);
    expect_state(4'd8, 5000, "restart");

    // Reset in the middle
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1;
    checks++;
    if (!(pd && hold && preset && !en && !rstb && !locked && sel == 5'd0))
      fail(sequence_failures, "sequence", "controls after a reset in lock");
    @(negedge ref_clk);
    rst_n = 1'b1;

    $display("check sequence: %0d failures", sequence_failures);
    $display("check select: %0d failures", select_failures);
    $display("check calibration: %0d failures", calibration_failures);
    $display("check spread: %0d failures", spread_failures);
    $display("check apb: %0d failures", apb_failures);
    if (failures() == 0) begin
      $display("tb_banspread_logic PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_banspread_logic FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule
