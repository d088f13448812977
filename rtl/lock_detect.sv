// Lock detector. fb_clk edges are counted in back-to-back 32-cycle windows,
// and lock is declared after two windows in a row hold exactly 32 edges with
// `wide` low throughout. Lock is lost on a window whose count is off by 2 or
// more, or when `wide` stays high for WIDE_CYCLES cycles in a row, which
// catches a loop held off frequency by less than a count per window. Before
// lock, `miss` flags a window that failed, so the sequencer can go back to
// acquisition. While the loop acquires (settle), `quiet` tells that `wide`
// has been low for QUIET_CYCLES cycles in a row.
module lock_detect
  import rungyro_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       settle,
  input  logic       enable,
  input  logic [3:0] edges,
  input  logic       wide,
  output logic       quiet,
  output logic       lock,
  output logic       lost,
  output logic       miss
);

  localparam logic [7:0] TARGET = 8'(LOCK_WINDOW);

  logic [4:0] timer;
  logic [7:0] sum;
  logic [8:0] sum_next;
  logic       wide_seen;
  logic [2:0] wide_run;
  logic [4:0] quiet_run;
  logic       good_window;

  assign sum_next = {1'b0, sum} + {5'b0, edges};
  assign quiet    = (quiet_run == 5'(QUIET_CYCLES));

  // window verdict, on the last cycle of a window
  logic [7:0] total;
  logic       total_good;
  logic       total_bad;

  assign total      = sum_next[8] ? 8'hff : sum_next[7:0];
  assign total_good = (total == TARGET) && !wide_seen && !wide;
  assign total_bad  = (total > TARGET + 8'd1) || (total < TARGET - 8'd1);

  // acquisition
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                quiet_run <= '0;
    else if (!settle || wide)  quiet_run <= '0;
    else if (!quiet)           quiet_run <= quiet_run + 5'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer       <= '0;
      sum         <= '0;
      wide_seen   <= 1'b0;
      wide_run    <= '0;
      good_window <= 1'b0;
      lock        <= 1'b0;
      lost        <= 1'b0;
      miss        <= 1'b0;
    end else if (!enable) begin
      timer       <= '0;
      sum         <= '0;
      wide_seen   <= 1'b0;
      wide_run    <= '0;
      good_window <= 1'b0;
      lock        <= 1'b0;
      lost        <= 1'b0;
      miss        <= 1'b0;
    end else begin
      lost <= 1'b0;
      miss <= 1'b0;

      // runs of wide
      if (!wide)                            wide_run <= '0;
      else if (wide_run != 3'(WIDE_CYCLES)) wide_run <= wide_run + 3'd1;

      // windows
      if (timer == 5'(LOCK_WINDOW - 1)) begin
        timer       <= '0;
        sum         <= '0;
        wide_seen   <= 1'b0;
        good_window <= total_good;
        miss        <= !lock && !total_good;
        if (!lock && total_good && good_window) begin
          lock <= 1'b1;
        end else if (lock && total_bad) begin
          lock        <= 1'b0;
          lost        <= 1'b1;
          good_window <= 1'b0;
        end
      end else begin
        timer     <= timer + 5'd1;
        sum       <= total;
        wide_seen <= wide_seen || wide;
      end

      // wide for WIDE_CYCLES in a row
      if (lock && wide && wide_run == 3'(WIDE_CYCLES - 1)) begin
        lock        <= 1'b0;
        lost        <= 1'b1;
        good_window <= 1'b0;
      end
    end

endmodule
