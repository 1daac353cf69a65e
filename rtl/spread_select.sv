// Spread modulator and phase select for the fractional divider.
`timescale 1ns / 1ps

module spread_select (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               spread_enable,
    input  logic signed [25:0] offset,         // phase steps per cycle, 24 fractional bits
    output logic [4:0]         sel
);

  logic signed [1:0] integer_part;            // I, registered beside y
  logic signed [2:0] y;
  logic signed [2:0] k;

  // MODULATOR
  // The fraction goes in unsigned, so y stays in -1..2 and the floor of the offset is I.
  mash11 #(.WIDTH(24)) modulator (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (spread_enable),
      .x      (offset[23:0]),
      .y      (y)
  );

  // INTEGER PART
  // I is registered so that it meets the y of the same offset. Offsets of 1.0 and above
  // give k = +3, a step outside the window that the mux is built for.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integer_part <= '0;
    else
      integer_part <= spread_enable ? offset[25:24] : 2'sd0;
  end

  assign k = y + integer_part;

  // SELECT
  select_accum accumulator (
      .clk   (clk),
      .rst_n (rst_n),
      .k     (k),
      .sel   (sel)
  );

endmodule
