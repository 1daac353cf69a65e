// Lock and loss-of-lock detection from the synchronised FB count.
`timescale 1ns / 1ps

module lock_detect #(
    parameter int COUNT_WIDTH = 12,
    parameter int WINDOW_LOG2 = 6,
    parameter int WINDOWS     = 4,
    parameter int LOSS        = 2                   // FB - REF cycles since lock that flag a loss
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [COUNT_WIDTH-1:0] fb_count,
    output logic                   locked,
    output logic                   lost               // one cycle as lock is lost
);

  localparam int WINDOW = 1 << WINDOW_LOG2;

  logic [COUNT_WIDTH-1:0] previous;
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [WINDOW_LOG2-1:0] cycle;
  logic [2:0]             equal_windows;
  logic [1:0]             increment;
  logic signed [3:0]      difference;               // FB - REF cycles since lock
  logic signed [3:0]      next_difference;

  assign increment       = 2'(fb_count - previous);
  assign window_count    = fb_count - window_start;
  assign next_difference = difference + $signed({2'b00, increment}) - 4'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous      <= '0;
      window_start  <= '0;
      cycle         <= '0;
      equal_windows <= '0;
      difference    <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      previous <= fb_count;
      lost     <= 1'b0;

      if (!enable) begin
        window_start  <= fb_count;
        cycle         <= '0;
        equal_windows <= '0;
        difference    <= '0;
        locked        <= 1'b0;

      // RUNNING DIFFERENCE SINCE LOCK
      end else if (locked) begin
        difference <= next_difference;
        if (next_difference >= 4'(LOSS) || next_difference <= -4'(LOSS)) begin
          locked        <= 1'b0;
          lost          <= 1'b1;
          difference    <= '0;
          window_start  <= fb_count;
          cycle         <= '0;
          equal_windows <= '0;
        end

      // EQUAL WINDOWS
      end else begin
        cycle <= cycle + 1'b1;
        if (cycle == WINDOW_LOG2'(WINDOW - 1)) begin
          window_start <= fb_count;
          if (window_count == COUNT_WIDTH'(WINDOW)) begin
            equal_windows <= equal_windows + 1'b1;
            if (equal_windows == 3'(WINDOWS - 1)) begin
              locked     <= 1'b1;
              difference <= '0;
            end
          end else begin
            equal_windows <= '0;
          end
        end
      end
    end
  end

endmodule
