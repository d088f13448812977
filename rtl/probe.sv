// Frequency probe shared by the band search and the loss trim. On start it
// may first restart the VCO (the sequencer holds en low for that one cycle),
// then waits SETTLE_CYCLES so that the VCO has started or decayed, the
// dividers have filled and the synchroniser shows new counts, and then adds
// up the fb_clk edges over `length` reference cycles. done and the final
// count are given in the last cycle, so the next probe can start in it and
// probes follow each other without a gap. A length of zero only restarts
// and waits.
module probe
  import rungyro_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       restart,
  input  logic [6:0] length,
  input  logic [3:0] edges,
  output logic       done,
  output logic [7:0] count
);

  typedef enum logic [1:0] {IDLE, KICK, SETTLE, COUNT} state_t;

  state_t     state;
  logic [6:0] timer;
  logic [6:0] window;
  logic [7:0] partial;
  logic [8:0] sum;
  logic [7:0] total;
  logic       settled;

  assign sum     = {1'b0, partial} + {5'b0, edges};
  assign total   = sum[8] ? 8'hff : sum[7:0];
  assign settled = (state == SETTLE) && (timer == 7'(SETTLE_CYCLES - 1));
  assign done    = (settled && window == '0) ||
                   ((state == COUNT) && (timer == window - 7'd1));
  assign count   = (state == COUNT) ? total : 8'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= IDLE;
      timer   <= '0;
      window  <= '0;
      partial <= '0;
    end else if (clear) begin
      state <= IDLE;
    end else if (start && (state == IDLE || done)) begin
      window  <= length;
      partial <= '0;
      timer   <= '0;
      if (restart) state <= KICK;
      else         state <= SETTLE;
    end else begin
      case (state)
        KICK:
          state <= SETTLE;

        SETTLE:
          if (settled) begin
            timer <= '0;
            if (window == '0) state <= IDLE;
            else              state <= COUNT;
          end else begin
            timer <= timer + 7'd1;
          end

        COUNT: begin
          partial <= total;
          if (done) state <= IDLE;
          else      timer <= timer + 7'd1;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
