// Phase select with a fixed spread offset, as run inside ngspice.
`timescale 1ns / 1ps

module select_cosim #(
    parameter logic signed [25:0] OFFSET = -26'sd28185723  // -1.68 steps, the bottom of the down-spread
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       spread,
    output logic [4:0] sel
);

  spread_select select (
      .clk           (ref_clk),
      .rst_n         (rst_n),
      .spread_enable (spread),
      .offset        (OFFSET),
      .sel           (sel)
  );

endmodule
