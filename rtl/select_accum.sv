// Phase select accumulator, modulo the 21 oscillator phases.
`timescale 1ns / 1ps

module select_accum (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [2:0] k,
    output logic [4:0]        sel
);

  localparam logic signed [5:0] PHASES = 6'sd21;

  logic signed [5:0] sum;
  logic [4:0]        wrapped;

  always_comb begin
    sum = $signed({1'b0, sel}) + 6'(k);
    if (sum < 0)
      wrapped = 5'(sum + PHASES);
    else if (sum >= PHASES)
      wrapped = 5'(sum - PHASES);
    else
      wrapped = 5'(sum);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sel <= '0;
    else
      sel <= wrapped;
  end

endmodule
