// MASH 1-1 modulator for the fractional part of the spread offset.
`timescale 1ns / 1ps

module mash11 #(
    parameter int WIDTH = 24
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [WIDTH-1:0]  x,      // unsigned fraction of one phase step
    output logic signed [2:0] y
);

  logic [WIDTH:0]   sum1;
  logic [WIDTH:0]   sum2;
  logic [WIDTH-1:0] acc1;
  logic [WIDTH-1:0] acc2;
  logic             carry2_last;

  // FIRST AND SECOND STAGE
  // The second stage integrates the new first-stage residue, so both carries belong to the same cycle.
  assign sum1 = {1'b0, acc1} + {1'b0, x};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[WIDTH-1:0]};

  // ACCUMULATORS AND ERROR CANCELLATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
      y           <= '0;
    end else if (enable) begin
      acc1        <= sum1[WIDTH-1:0];
      acc2        <= sum2[WIDTH-1:0];
      carry2_last <= sum2[WIDTH];
      y           <= $signed({2'b00, sum1[WIDTH]}) + $signed({2'b00, sum2[WIDTH]})
                   - $signed({2'b00, carry2_last});
    end else begin
      y <= '0;
    end
  end

endmodule
