// Pump current trim from the FB count step of the calibration cell.
`timescale 1ns / 1ps

module gain_trim #(
    parameter int COUNT_WIDTH = 12,
    parameter int SETTLE      = 8,
    // K = (9 + T) x step, the product that puts the open-loop unity gain near 4 MHz. The loop sets
    // it by Icp Kvco = P, and P = 41.93e3 A Hz/V for 4 MHz with R1 10 kOhm, C1 20 pF, C2 0.84 pF
    // (about 1.04 x 2 pi N fc / R1). With Icp = (9 + T) x 5 uA this gives
    //   K = P / 5 uA x S / Kvco
    // where S is the counted step and Kvco the slope at lock, both at tt. The blocks bench at tt
    // gave S = 93.3 counts and Kvco = 656 MHz/V, so K = 8.386e9 x 93.3 / 656e6 = 1193, raised to
    // 1201 to centre the steps of that time in the range. S / Kvco is the CAL cell's current over Kvi
    // times 512 / (N fref). The CAL cell and the pump unit mirror one current, the beta multiplier's
    // core, and Kvi follows 1/R as 1/R1 does, so the product holds the bandwidth at every corner and
    // at every temperature of calibration. T covers 9 to 24 units, which trims any step from
    // K / 24.5 to K / 8.5 counts (49.0 to 141.3); a step outside that range is flagged. The steps
    // counted on the chosen band's ring runs span 66.7 (ss, 125 C) to 116.9 counts (ss, -40 C, R and
    // C at 0.8) over the crossings, 36.1 and 17.3 % inside the range.
    parameter int OFFSET      = 9,
    parameter int K           = 1201
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [15:0]            band_count,        // same band without CAL, per 512 cycles
    input  logic [3:0]             fine_log2,         // 4 to 9
    input  logic [COUNT_WIDTH-1:0] fb_count,
    output logic                   cal,
    output logic                   busy,
    output logic                   done,              // one cycle, with status and trim valid
    output logic [2:0]             status,
    output logic [3:0]             trim,
    output logic [15:0]            count              // FB counts per 512 cycles with CAL on
);

  localparam logic [2:0] STATUS_DONE    = 3'd2;
  localparam logic [2:0] STATUS_FB_DEAD = 3'd4;
  localparam logic [2:0] STATUS_RANGE   = 3'd5;

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, MAPPING} step_t;

  localparam logic [21:0] TWICE_K = 22'(2 * K);

  step_t                  step;
  logic [9:0]             cycle;
  logic [COUNT_WIDTH-1:0] start_count;
  logic [COUNT_WIDTH-1:0] raw;
  logic [15:0]            normalised;
  logic signed [16:0]     difference;
  logic [15:0]            step_size;
  logic [21:0]            product;                // (2 u - 1) x step for the code under test
  logic [4:0]             code;                   // u - OFFSET
  logic [3:0]             mapped;
  logic                   below_range;

  assign raw        = fb_count - start_count;
  assign normalised = 16'(raw) << (4'd9 - fine_log2);
  assign difference = $signed({1'b0, normalised}) - $signed({1'b0, band_count});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      cycle       <= '0;
      start_count <= '0;
      step_size   <= '0;
      product     <= '0;
      code        <= '0;
      mapped      <= '0;
      below_range <= 1'b0;
      cal         <= 1'b0;
      done        <= 1'b0;
      status      <= '0;
      trim        <= 4'd5;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        cal   <= 1'b1;
        cycle <= '0;
        step  <= SETTLING;
      end else begin
        case (step)
          IDLE: ;

          SETTLING: begin
            cycle <= cycle + 1'b1;
            if (cycle == 10'(SETTLE - 1)) begin
              cycle       <= '0;
              start_count <= fb_count;
              step        <= COUNTING;
            end
          end

          COUNTING: begin
            cycle <= cycle + 1'b1;
            if (cycle == 10'((1 << fine_log2) - 1)) begin
              cal   <= 1'b0;
              count <= normalised;
              if (raw == 0) begin
                status <= STATUS_FB_DEAD;
                step   <= IDLE;
                done   <= 1'b1;
              end else if (difference <= 0) begin
                trim   <= 4'd15;
                status <= STATUS_RANGE;
                step   <= IDLE;
                done   <= 1'b1;
              end else begin
                step_size <= 16'(difference);
                product   <= 22'(difference) * 22'(2 * OFFSET - 1);
                code      <= '0;
                mapped    <= '0;
                step      <= MAPPING;
              end
            end
          end

          // STEP TO TRIM CODE
          // round(K / step) >= u exactly when 2 K >= (2 u - 1) step. Codes u = OFFSET to OFFSET + 16
          // are tried in turn, and T counts those from OFFSET + 1 to OFFSET + 15 that pass.
          MAPPING: begin
            product <= product + {5'd0, step_size, 1'b0};
            code    <= code + 1'b1;
            if (code == 5'd0) begin
              below_range <= TWICE_K < product;
            end else if (code <= 5'd15) begin
              if (TWICE_K >= product)
                mapped <= mapped + 1'b1;
            end else begin
              trim   <= mapped;
              status <= (below_range || TWICE_K >= product) ? STATUS_RANGE : STATUS_DONE;
              step   <= IDLE;
              done   <= 1'b1;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  assign busy = step != IDLE;

endmodule
