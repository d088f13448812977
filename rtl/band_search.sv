// Band search. The coarse search (step 2) is a 4-bit SAR at q = 31 with
// 16-cycle probes, where a count below the target keeps the bit and a count
// below half the target reads as a divider dropping edges and clears it. The
// fine choice (step 4) runs at the trimmed q, and a 64-cycle count at the
// coarse band gives the move in bands. Once the band reached has its own trim
// (after the re-trim, start_compare), it and its nearer neighbour are counted
// for 64 cycles each, the neighbour at its own trim too, and the nearer count
// wins.
module band_search
  import rungyro_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       abort,
  input  logic [3:0] initial_band,
  input  logic       start_coarse,
  input  logic       start_fine,
  input  logic       start_compare,
  input  logic       fixed_trim,
  input  logic       probe_done,
  input  logic [7:0] probe_count,
  input  logic       trim_done,
  output logic [3:0] band,
  output logic       probe_start,
  output logic       probe_restart,
  output logic [6:0] probe_length,
  output logic       trim_neighbour,
  output logic       trim_restore,
  output logic       done,
  output logic       moved,
  output logic       range_fail,
  output logic       no_toggle
);

  localparam logic [7:0] COARSE_TARGET  = 8'(COARSE_WINDOW);
  localparam logic [7:0] OVER_RANGE     = 8'(COARSE_WINDOW / 2);
  localparam logic [7:0] FINE_TARGET    = 8'(FINE_WINDOW);
  localparam logic [7:0] FINE_TOLERANCE = 8'd4;

  typedef enum logic [3:0] {
    IDLE, COARSE_WAIT, BASE_WAIT, FINAL_WAIT, NEIGHBOUR, NEIGHBOUR_TRIM,
    NEIGHBOUR_WAIT, RESTORE_WAIT, FINISH
  } state_t;

  state_t     state;
  logic [1:0] bit_index;
  logic [3:0] result;
  logic [3:0] coarse_band;
  logic [3:0] final_band;
  logic [3:0] neighbour_band;
  logic [7:0] final_count;
  logic [7:0] chosen_count;

  // distance of a 64-cycle count from the target
  function automatic logic [7:0] error_of(input logic [7:0] count);
    return (count > FINE_TARGET) ? count - FINE_TARGET : FINE_TARGET - count;
  endfunction

  // Bands are 6.4 % apart, so the thresholds sit at 64 * 1.064^(k + 0.5)
  // and 64 / 1.064^(k + 0.5). The trim raises f by up to a third from q = 31,
  // which is four or five bands, so moves go up to 7 each way. Below half the
  // target the divider is taken to drop edges, and the band below is tried.
  function automatic logic signed [3:0] band_move(input logic [7:0] count);
    if      (count < 8'd32)  return -4'sd1;
    else if (count <= 8'd42) return 4'sd7;
    else if (count <= 8'd45) return 4'sd6;
    else if (count <= 8'd48) return 4'sd5;
    else if (count <= 8'd51) return 4'sd4;
    else if (count <= 8'd54) return 4'sd3;
    else if (count <= 8'd58) return 4'sd2;
    else if (count <= 8'd62) return 4'sd1;
    else if (count <= 8'd66) return 4'sd0;
    else if (count <= 8'd70) return -4'sd1;
    else if (count <= 8'd74) return -4'sd2;
    else if (count <= 8'd79) return -4'sd3;
    else if (count <= 8'd84) return -4'sd4;
    else if (count <= 8'd90) return -4'sd5;
    else if (count <= 8'd95) return -4'sd6;
    else                     return -4'sd7;
  endfunction

  // coarse SAR: keep the bit while the count is low but not over range
  logic       keep;
  logic [3:0] result_next;
  logic [1:0] bit_next;

  assign keep        = (probe_count >= OVER_RANGE) && (probe_count < COARSE_TARGET);
  assign result_next = keep ? band : result;
  assign bit_next    = bit_index - 2'd1;

  // fine choice: move from the coarse band
  logic signed [5:0] moved_band;
  logic [3:0]        target_band;
  logic              no_neighbour;

  assign moved_band   = $signed({2'b00, coarse_band}) + 6'(band_move(probe_count));
  assign target_band  = (moved_band < 0)  ? 4'd0 :
                        (moved_band > 15) ? 4'd15 : moved_band[3:0];
  assign no_neighbour = (final_count == FINE_TARGET) ||
                        (final_count < FINE_TARGET && final_band == 4'd15) ||
                        (final_count > FINE_TARGET && final_band == 4'd0);

  // the own band wins the comparison
  logic own_wins;

  assign own_wins = !(error_of(probe_count) < error_of(final_count) ||
                      (error_of(probe_count) == error_of(final_count) &&
                       neighbour_band < final_band));

  // A probe starts on the same edge as its band. The neighbour's stop tests
  // leave its tank stopped, so its count starts with a restart, and so does
  // the way back to the own band if the neighbour never toggled.
  always_comb begin
    probe_start   = 1'b0;
    probe_restart = 1'b0;
    probe_length  = 7'(FINE_WINDOW);
    case (state)
      IDLE: begin
        probe_start = start_coarse || start_fine || start_compare;
        if (start_coarse) probe_length = 7'(COARSE_WINDOW);
      end
      COARSE_WAIT: begin
        probe_start  = probe_done && bit_index != 2'd0;
        probe_length = 7'(COARSE_WINDOW);
      end
      NEIGHBOUR:
        probe_start = !no_neighbour && fixed_trim;
      NEIGHBOUR_TRIM: begin
        probe_start   = trim_done;
        probe_restart = 1'b1;
      end
      NEIGHBOUR_WAIT: begin
        probe_start   = probe_done && own_wins && !fixed_trim &&
                        probe_count < 8'(STOP_EDGES);
        probe_restart = 1'b1;
        probe_length  = 7'd0;
      end
      default: ;
    endcase
  end

  assign trim_neighbour = (state == NEIGHBOUR) && !no_neighbour && !fixed_trim;
  assign trim_restore   = (state == NEIGHBOUR_WAIT) && probe_done && own_wins && !fixed_trim;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      band           <= BAND_OVR_RESET;
      bit_index      <= '0;
      result         <= '0;
      coarse_band    <= '0;
      final_band     <= '0;
      neighbour_band <= '0;
      final_count    <= '0;
      chosen_count   <= '0;
      done           <= 1'b0;
      moved          <= 1'b0;
      range_fail     <= 1'b0;
      no_toggle      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        state      <= IDLE;
        band       <= initial_band;
        moved      <= 1'b0;
        range_fail <= 1'b0;
        no_toggle  <= 1'b0;
      end else if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start_coarse) begin
              result    <= '0;
              bit_index <= 2'd3;
              band      <= 4'b1000;
              state     <= COARSE_WAIT;
            end else if (start_fine) begin
              coarse_band <= band;
              moved       <= 1'b0;
              range_fail  <= 1'b0;
              no_toggle   <= 1'b0;
              state       <= BASE_WAIT;
            end else if (start_compare) begin
              moved      <= 1'b0;
              range_fail <= 1'b0;
              no_toggle  <= 1'b0;
              final_band <= band;
              state      <= FINAL_WAIT;
            end

          COARSE_WAIT:
            if (probe_done) begin
              result <= result_next;
              if (bit_index == 2'd0) begin
                band  <= result_next;
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                bit_index <= bit_next;
                band      <= result_next | (4'b0001 << bit_next);
              end
            end

          // a move hands the band back for its own trim and start_compare
          BASE_WAIT:
            if (probe_done) begin
              final_band <= target_band;
              if (probe_count < 8'(STOP_EDGES)) begin
                no_toggle <= 1'b1;
                state     <= FINISH;
              end else if (target_band == coarse_band) begin
                final_count <= probe_count;
                state       <= NEIGHBOUR;
              end else begin
                band  <= target_band;
                moved <= 1'b1;
                done  <= 1'b1;
                state <= IDLE;
              end
            end

          FINAL_WAIT:
            if (probe_done) begin
              final_count <= probe_count;
              if (probe_count < 8'(STOP_EDGES)) begin
                no_toggle <= 1'b1;
                state     <= FINISH;
              end else begin
                state <= NEIGHBOUR;
              end
            end

          // the neighbour on the side of the target, if there is one
          NEIGHBOUR:
            if (no_neighbour) begin
              chosen_count <= final_count;
              state        <= FINISH;
            end else begin
              neighbour_band <= (final_count < FINE_TARGET) ? final_band + 4'd1
                                                            : final_band - 4'd1;
              band           <= (final_count < FINE_TARGET) ? final_band + 4'd1
                                                            : final_band - 4'd1;
              if (fixed_trim) state <= NEIGHBOUR_WAIT;
              else            state <= NEIGHBOUR_TRIM;
            end

          NEIGHBOUR_TRIM:
            if (trim_done) state <= NEIGHBOUR_WAIT;

          // a tie goes to the lower band
          NEIGHBOUR_WAIT:
            if (probe_done) begin
              if (!own_wins) begin
                chosen_count <= probe_count;
                state        <= FINISH;
              end else begin
                band         <= final_band;
                chosen_count <= final_count;
                if (probe_start) state <= RESTORE_WAIT;
                else             state <= FINISH;
              end
            end

          RESTORE_WAIT:
            if (probe_done) state <= FINISH;

          FINISH: begin
            range_fail <= !no_toggle && (error_of(chosen_count) > FINE_TOLERANCE);
            done       <= 1'b1;
            state      <= IDLE;
          end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
