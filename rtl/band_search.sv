// Binary band search by FB count with the loop open, ending on the band nearest the target.
`timescale 1ns / 1ps

module band_search #(
    parameter int COUNT_WIDTH = 12,
    parameter int SETTLE      = 8                 // reference cycles after a band change
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   fixed,             // count the given band only
    input  logic [5:0]             fixed_band,
    input  logic [3:0]             coarse_log2,       // 4 to 9
    input  logic [3:0]             fine_log2,         // 4 to 9
    input  logic [15:0]            target,            // FB counts per 512 cycles, 4 fractional bits
    input  logic [COUNT_WIDTH-1:0] fb_count,
    output logic [5:0]             band,
    output logic                   busy,
    output logic                   done,              // one cycle, with status and count valid
    output logic [2:0]             status,
    output logic [15:0]            count              // chosen band, FB counts per 512 cycles
);

  localparam logic [2:0] STATUS_DONE       = 3'd2;
  localparam logic [2:0] STATUS_NO_BRACKET = 3'd3;
  localparam logic [2:0] STATUS_FB_DEAD    = 3'd4;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, EXTRA_SETTLING, EXTRA_COUNTING} step_t;

  step_t                  step;
  logic [2:0]             bit_index;
  logic [5:0]             code;                   // bits kept so far
  logic                   fine;
  logic [3:0]             window_log2;
  logic [9:0]             cycle;
  logic [COUNT_WIDTH-1:0] start_count;
  logic [COUNT_WIDTH-1:0] raw;
  logic [15:0]            normalised;
  logic signed [21:0]     error;
  logic                   below;
  logic                   window_end;
  logic signed [21:0]     resolution;             // one fine count, in target units

  // CANDIDATES FROM FINE COUNTS
  logic                   lower_valid;
  logic [5:0]             lower_band;
  logic [15:0]            lower_count;
  logic signed [21:0]     lower_error;
  logic                   upper_valid;
  logic [5:0]             upper_band;
  logic [15:0]            upper_count;
  logic signed [21:0]     upper_error;

  logic [5:0]             result;                 // highest band counted below the target
  logic                   need_lower;
  logic                   need_upper;

  // COUNT OF THE CURRENT WINDOW
  assign window_log2 = fine ? fine_log2 : coarse_log2;
  assign raw         = fb_count - start_count;
  assign normalised  = 16'(raw) << (4'd9 - window_log2);
  assign error       = $signed({2'b00, normalised, 4'b0000}) - $signed({6'd0, target});
  assign below       = error < 0;
  assign window_end  = cycle == 10'((1 << window_log2) - 1);
  assign resolution  = 22'sd16 <<< (4'd9 - fine_log2);

  // SEARCH RESULT
  assign result     = below ? (code | (6'd1 << bit_index)) : code;
  assign need_lower = !(lower_valid && lower_band == result) && !(below && fine);
  assign need_upper = result != 6'd63 && !(upper_valid && upper_band == result + 1'b1)
                      && !(!below && fine && band == result + 1'b1);

  function automatic logic signed [21:0] magnitude(input logic signed [21:0] value);
    return value < 0 ? -value : value;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      bit_index   <= '0;
      code        <= '0;
      fine        <= 1'b0;
      cycle       <= '0;
      start_count <= '0;
      band        <= 6'd32;
      done        <= 1'b0;
      status      <= '0;
      count       <= '0;
      lower_valid <= 1'b0;
      lower_band  <= '0;
      lower_count <= '0;
      lower_error <= '0;
      upper_valid <= 1'b0;
      upper_band  <= '0;
      upper_count <= '0;
      upper_error <= '0;
    end else begin
      done <= 1'b0;

      // START
      if (start) begin
        code        <= '0;
        bit_index   <= 3'd5;
        lower_valid <= 1'b0;
        upper_valid <= 1'b0;
        cycle       <= '0;
        step        <= SETTLING;
        if (fixed) begin
          band <= fixed_band;
          fine <= 1'b1;
        end else begin
          band <= 6'd32;
          fine <= 1'b0;
        end
      end else begin
        case (step)
          IDLE: ;

          SETTLING, EXTRA_SETTLING: begin
            cycle <= cycle + 1'b1;
            if (cycle == 10'(SETTLE - 1)) begin
              cycle       <= '0;
              start_count <= fb_count;
              if (step == SETTLING)
                step <= COUNTING;
              else
                step <= EXTRA_COUNTING;
            end
          end

          // SEARCH STEPS
          COUNTING: begin
            cycle <= cycle + 1'b1;
            if (window_end) begin
              cycle <= '0;
              if (raw == 0) begin
                status <= STATUS_FB_DEAD;
                done   <= 1'b1;
                step   <= IDLE;
              end else if (fixed) begin
                status <= STATUS_DONE;
                count  <= normalised;
                done   <= 1'b1;
                step   <= IDLE;
              end else begin
                if (fine && below) begin
                  lower_valid <= 1'b1;
                  lower_band  <= band;
                  lower_count <= normalised;
                  lower_error <= error;
                end else if (fine) begin
                  upper_valid <= 1'b1;
                  upper_band  <= band;
                  upper_count <= normalised;
                  upper_error <= error;
                end
                code <= result;

                if (bit_index != 0) begin
                  band      <= result | (6'd1 << (bit_index - 1'b1));
                  fine      <= bit_index <= 3'd2;
                  bit_index <= bit_index - 1'b1;
                  step      <= SETTLING;
                end else if (need_lower || need_upper) begin
                  // One neighbour of the result was only counted coarsely, or not at all.
                  band <= need_lower ? result : result + 1'b1;
                  fine <= 1'b1;
                  step <= EXTRA_SETTLING;
                end else begin
                  step <= IDLE;
                  done <= 1'b1;
                  // An end band within one count of the target still brackets it, as far as a
                  // count can tell.
                  if (result == 6'd63) begin
                    band   <= 6'd63;
                    count  <= below ? normalised : lower_count;
                    status <= magnitude(below ? error : lower_error) > resolution ? STATUS_NO_BRACKET : STATUS_DONE;
                  end else begin
                    status <= STATUS_DONE;
                    if (magnitude(below ? error : lower_error)
                        <= magnitude((!below && band == result + 1'b1) ? error : upper_error)) begin
                      band  <= result;
                      count <= below ? normalised : lower_count;
                    end else begin
                      band  <= result + 1'b1;
                      count <= (!below && band == result + 1'b1) ? normalised : upper_count;
                    end
                  end
                end
              end
            end
          end

          // EXTRA NEIGHBOUR COUNT
          EXTRA_COUNTING: begin
            cycle <= cycle + 1'b1;
            if (window_end) begin
              cycle <= '0;
              step  <= IDLE;
              done  <= 1'b1;
              if (raw == 0) begin
                status <= STATUS_FB_DEAD;
              end else if (band == code) begin
                // The lower neighbour: band 0 above the target means no band brackets it.
                if (code == 6'd0 && !below && error > resolution) begin
                  status <= STATUS_NO_BRACKET;
                  count  <= normalised;
                end else if (magnitude(error) <= magnitude(upper_error)) begin
                  status <= STATUS_DONE;
                  count  <= normalised;
                end else begin
                  status <= STATUS_DONE;
                  band   <= code + 1'b1;
                  count  <= upper_count;
                end
              end else begin
                status <= STATUS_DONE;
                if (magnitude(lower_error) <= magnitude(error)) begin
                  band  <= code;
                  count <= lower_count;
                end else begin
                  count <= normalised;
                end
              end
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  assign busy = step != IDLE;

endmodule
