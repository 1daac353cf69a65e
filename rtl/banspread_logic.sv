// Start-up, calibration, lock and spread logic of the clock generator.
`timescale 1ns / 1ps

module banspread_logic (
    input  logic        ref_clk,           // REF from refbuf, clocks all logic but the FB counter
    input  logic        rst_n,             // asynchronous assert, synchronous release
    input  logic        fb_clk,            // FB from div16, clocks only the Gray counter
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,                // bias power-down
    output logic        hold,              // ring start switches
    output logic        preset,            // VCTRL held at VMID, loop open
    output logic        en,                // pump enable
    output logic [5:0]  band,
    output logic        cal,               // 16-unit calibration cell
    output logic [3:0]  trim,              // T[3:0], Icp = (7 + T) x 5 uA
    output logic [4:0]  sel,
    output logic        rstb,              // clears the mux retime register
    output logic        locked
);

  localparam int PHASES = 21;

  // RESET RELEASE
  // rst_n is asserted at once and released on REF, two flops later, whatever its source.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTER FIELDS
  logic        enable;
  logic        recal_enable;
  logic        spread_enable;
  logic        start;
  logic        band_override;
  logic [5:0]  band_value;
  logic        trim_override;
  logic [3:0]  trim_value;
  logic        sel_override;
  logic [4:0]  sel_value;
  logic [24:0] spread_depth;
  logic [15:0] spread_ramp;
  logic [3:0]  coarse_field;
  logic [3:0]  fine_field;
  logic [15:0] bias_wait;
  logic [15:0] cal_target;

  // INTERNAL
  logic [11:0]        fb_count;
  logic [3:0]         state;
  logic [2:0]         cal_status;
  logic [3:0]         coarse_log2;
  logic [3:0]         fine_log2;
  logic               search_start;
  logic               search_done;
  logic [2:0]         search_status;
  logic [5:0]         search_band;
  logic [15:0]        band_count;
  logic               trim_start;
  logic               trim_done;
  logic [2:0]         trim_status;
  logic [3:0]         trim_chosen;
  logic [15:0]        cal_count;
  logic               lock_enable;
  logic               lock_lost;
  logic signed [25:0] offset;
  logic               running;
  logic [4:0]         spread_sel;

  function automatic logic [3:0] window(input logic [3:0] exponent);
    if (exponent < 4'd4)
      return 4'd4;
    else if (exponent > 4'd9)
      return 4'd9;
    else
      return exponent;
  endfunction

  assign coarse_log2 = window(coarse_field);
  assign fine_log2   = window(fine_field);

  // REGISTERS
  regs registers (
      .clk           (ref_clk),
      .rst_n         (reset_n),
      .psel          (psel),
      .penable       (penable),
      .pwrite        (pwrite),
      .paddr         (paddr),
      .pwdata        (pwdata),
      .prdata        (prdata),
      .pready        (pready),
      .pslverr       (pslverr),
      .enable        (enable),
      .recal_enable  (recal_enable),
      .spread_enable (spread_enable),
      .start         (start),
      .band_override (band_override),
      .band_value    (band_value),
      .trim_override (trim_override),
      .trim_value    (trim_value),
      .sel_override  (sel_override),
      .sel_value     (sel_value),
      .spread_depth  (spread_depth),
      .spread_ramp   (spread_ramp),
      .coarse_log2   (coarse_field),
      .fine_log2     (fine_field),
      .bias_wait     (bias_wait),
      .cal_target    (cal_target),
      .state         (state),
      .locked        (locked),
      .cal_status    (cal_status),
      .band_chosen   (search_band),
      .trim_chosen   (trim_chosen),
      .band_count    (band_count),
      .cal_count     (cal_count)
  );

  // FB COUNT
  fb_counter #(.WIDTH(12)) counter (
      .ref_clk (ref_clk),
      .fb_clk  (fb_clk),
      .rst_n   (reset_n),
      .count   (fb_count)
  );

  // SEQUENCE AND CALIBRATION
  sequencer control (
      .clk           (ref_clk),
      .rst_n         (reset_n),
      .enable        (enable),
      .recal_enable  (recal_enable),
      .start         (start),
      .trim_override (trim_override),
      .bias_wait     (bias_wait),
      .search_done   (search_done),
      .search_status (search_status),
      .trim_done     (trim_done),
      .trim_status   (trim_status),
      .lock_found    (locked),
      .lock_lost     (lock_lost),
      .state         (state),
      .cal_status    (cal_status),
      .search_start  (search_start),
      .trim_start    (trim_start),
      .lock_enable   (lock_enable),
      .pd            (pd),
      .hold          (hold),
      .preset        (preset),
      .en            (en),
      .rstb          (rstb)
  );

  band_search search (
      .clk         (ref_clk),
      .rst_n       (reset_n),
      .start       (search_start),
      .fixed       (band_override),
      .fixed_band  (band_value),
      .coarse_log2 (coarse_log2),
      .fine_log2   (fine_log2),
      .target      (cal_target),
      .fb_count    (fb_count),
      .band        (search_band),
      .busy        (),
      .done        (search_done),
      .status      (search_status),
      .count       (band_count)
  );

  gain_trim trimmer (
      .clk        (ref_clk),
      .rst_n      (reset_n),
      .start      (trim_start),
      .band_count (band_count),
      .fine_log2  (fine_log2),
      .fb_count   (fb_count),
      .cal        (cal),
      .busy       (),
      .done       (trim_done),
      .status     (trim_status),
      .trim       (trim_chosen),
      .count      (cal_count)
  );

  assign band = band_override ? band_value : search_band;
  assign trim = trim_override ? trim_value : trim_chosen;

  // LOCK
  lock_detect detector (
      .clk      (ref_clk),
      .rst_n    (reset_n),
      .enable   (lock_enable),
      .fb_count (fb_count),
      .locked   (locked),
      .lost     (lock_lost)
  );

  // SPREAD
  // A new triangle starts only once the select has caught up with the modulator, and an SEL
  // override takes over only once the triangle has stopped at its top.
  triangle wave (
      .clk     (ref_clk),
      .rst_n   (reset_n),
      .enable  (locked),
      .request (spread_enable && !sel_override && (running || sel == spread_sel)),
      .depth   (spread_depth),
      .ramp    (spread_ramp),
      .offset  (offset),
      .running (running)
  );

  spread_select modulator (
      .clk           (ref_clk),
      .rst_n         (reset_n),
      .spread_enable (locked && running),
      .offset        (offset),
      .sel           (spread_sel)
  );

  // SELECT
  // SEL walks to its target by the steps that the mux is built for (-3 to +2), and only while
  // locked, so neither an override nor a loss of lock can make the mux skip or stop. Override
  // codes 21 to 31 aim at phase 0, the input that the mux selects for them.
  logic [4:0]        target;
  logic signed [5:0] distance;
  logic signed [5:0] step;
  logic signed [5:0] moved;

  always_comb begin
    if (sel_override && !running)
      target = (sel_value >= 5'(PHASES)) ? 5'd0 : sel_value;
    else
      target = spread_sel;

    distance = $signed({1'b0, target}) - $signed({1'b0, sel});
    if (distance > 6'sd10)
      distance = distance - 6'sd21;
    else if (distance < -6'sd10)
      distance = distance + 6'sd21;

    if (distance > 6'sd2)
      step = 6'sd2;
    else if (distance < -6'sd3)
      step = -6'sd3;
    else
      step = distance;

    moved = $signed({1'b0, sel}) + step;
    if (moved < 0)
      moved = moved + 6'sd21;
    else if (moved >= 6'sd21)
      moved = moved - 6'sd21;
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      sel <= '0;
    else if (locked)
      sel <= 5'(moved);
  end

endmodule
