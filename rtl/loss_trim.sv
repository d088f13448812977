// Loss trim. Step 3 restarts the VCO at q = 31, lowers q in steps of 4 until
// fb_clk stops (fewer than 4 edges in 8 cycles), goes back up 4 with a
// restart and lowers q in steps of 1 until it stops again at q_stop. Step 5,
// after a band move, drops to RETRIM_ABOVE codes over the old band's q_stop
// and steps down by 1; if the tank stopped there it is restarted at q + 4
// and searched down from that code. Both end at q_stop + margin with a
// restart, and an override code is set the same way.
// For the neighbour of the fine choice it finds q_stop from the own band's
// with stop tests at q_stop + 1 and q_stop, and restore puts the own code back.
module loss_trim
  import rungyro_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       abort,
  input  logic       start_trim,
  input  logic       start_retrim,
  input  logic       start_load,
  input  logic       start_neighbour,
  input  logic       restore,
  input  logic [4:0] load_q,
  input  logic [3:0] margin,
  input  logic       probe_done,
  input  logic [7:0] probe_count,
  output logic [4:0] q,
  output logic       probe_start,
  output logic       probe_restart,
  output logic [6:0] probe_length,
  output logic       done,
  output logic       no_toggle
);

  typedef enum logic [1:0] {IDLE, SEARCH, FINAL} state_t;
  typedef enum logic [2:0] {TOP, COARSE, BACK, FINE, NEAR_HIGH, NEAR_LOW, DROP} phase_t;
  typedef enum logic [1:0] {NEXT, LAST, FAIL} action_t;

  state_t            state;
  phase_t            phase;
  logic signed [6:0] own_stop;
  logic [4:0]        own_q;

  // q_stop + margin, with q_stop = -1 when the VCO ran down to q = 0
  function automatic logic [4:0] margin_code(input logic signed [6:0] q_stop,
                                             input logic [3:0] margin_in);
    logic signed [6:0] sum;
    sum = q_stop + $signed({3'b000, margin_in});
    if (sum < 0)       return 5'd0;
    else if (sum > 31) return 5'd31;
    else               return sum[4:0];
  endfunction

  // the code a stopped re-trim restarts at
  logic [4:0] high_q;

  assign high_q = (own_q > 5'd27) ? 5'd31 : own_q + 5'd4;

  // what the last probe means for the search
  logic              running;
  action_t           action;
  phase_t            phase_next;
  logic [4:0]        q_next;
  logic              restart_next;
  logic signed [6:0] q_stop;

  assign running = probe_count >= 8'(STOP_EDGES);

  always_comb begin
    action       = NEXT;
    phase_next   = phase;
    q_next       = q;
    restart_next = 1'b0;
    q_stop       = -7'sd1;
    case (phase)
      // running at q = 31 is the first test of the VCO
      TOP:
        if (!running) begin
          action = FAIL;
        end else begin
          phase_next = COARSE;
          q_next     = q - 5'd4;
        end

      COARSE:
        if (!running) begin
          phase_next   = BACK;
          q_next       = q + 5'd4;
          restart_next = 1'b1;
        end else if (q >= 5'd4) begin
          q_next = q - 5'd4;
        end else if (q != 5'd0) begin
          phase_next = FINE;
          q_next     = q - 5'd1;
        end else begin
          action = LAST;
        end

      // just went back up above a code that stopped
      BACK:
        if (!running && q == 5'd31) begin
          action = FAIL;
        end else if (!running) begin
          action = LAST;
          q_stop = $signed({2'b00, q});
        end else if (q != 5'd0) begin
          phase_next = FINE;
          q_next     = q - 5'd1;
        end else begin
          action = LAST;
        end

      // first code of a re-trim; a tank already stopped there has a q_stop
      // far above the old band's, so it is restarted at q + 4 and searched
      // down by 1
      DROP:
        if (!running) begin
          phase_next   = BACK;
          q_next       = high_q;
          restart_next = 1'b1;
        end else if (q != 5'd0) begin
          phase_next = FINE;
          q_next     = q - 5'd1;
        end else begin
          action = LAST;
        end

      FINE:
        if (!running) begin
          action = LAST;
          q_stop = $signed({2'b00, q});
        end else if (q != 5'd0) begin
          q_next = q - 5'd1;
        end else begin
          action = LAST;
        end

      // The neighbour's q_stop is at most one code from the own band's, so
      // running at the own q_stop means one code below it. Taking the rule
      // on trust errs towards a larger margin.
      NEAR_HIGH:
        if (!running) begin
          action = LAST;
          q_stop = $signed({2'b00, q});
        end else if (q != 5'd0) begin
          phase_next = NEAR_LOW;
          q_next     = q - 5'd1;
        end else begin
          action = LAST;
        end

      NEAR_LOW: begin
        action = LAST;
        q_stop = running ? $signed({2'b00, q}) - 7'sd1 : $signed({2'b00, q});
      end

      default:
        action = FAIL;
    endcase
  end

  logic near;

  assign near = (phase == NEAR_HIGH) || (phase == NEAR_LOW);

  // probes start on the same edge as their code
  logic [4:0]        retrim_q;
  logic signed [6:0] drop_sum;
  logic [4:0]        near_q;
  logic              searching;

  assign drop_sum  = own_stop + 7'(RETRIM_ABOVE);
  assign retrim_q  = (drop_sum > 7'sd31) ? 5'd31 : (drop_sum < 7'sd0) ? 5'd0 : drop_sum[4:0];
  assign near_q    = 5'(own_stop + 7'sd1);
  assign searching = (state == SEARCH) && probe_done;

  always_comb begin
    probe_start   = 1'b0;
    probe_restart = 1'b0;
    probe_length  = 7'(STOP_WINDOW);
    if (state == IDLE && (start_trim || start_retrim || start_neighbour)) begin
      probe_start   = 1'b1;
      probe_restart = start_trim;
    end else if (state == IDLE && start_load) begin
      probe_start   = 1'b1;
      probe_restart = 1'b1;
      probe_length  = 7'd0;
    end else if (searching && action == NEXT) begin
      probe_start   = 1'b1;
      probe_restart = restart_next;
    end else if (searching && action == LAST && !near) begin
      probe_start   = 1'b1;
      probe_restart = 1'b1;
      probe_length  = 7'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      phase     <= TOP;
      q         <= 5'd31;
      own_stop  <= -7'sd1;
      own_q     <= 5'd31;
      done      <= 1'b0;
      no_toggle <= 1'b0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        state     <= IDLE;
        q         <= 5'd31;
        no_toggle <= 1'b0;
      end else if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start_trim) begin
              phase     <= TOP;
              q         <= 5'd31;
              no_toggle <= 1'b0;
              state     <= SEARCH;
            end else if (start_retrim) begin
              // the VCO runs at q, so the first code needs no restart
              phase     <= DROP;
              q         <= retrim_q;
              no_toggle <= 1'b0;
              state     <= SEARCH;
            end else if (start_load) begin
              q         <= load_q;
              no_toggle <= 1'b0;
              state     <= FINAL;
            end else if (start_neighbour) begin
              phase     <= NEAR_HIGH;
              q         <= near_q;
              no_toggle <= 1'b0;
              state     <= SEARCH;
            end else if (restore) begin
              q <= own_q;
            end

          SEARCH:
            if (probe_done) begin
              case (action)
                NEXT: begin
                  phase <= phase_next;
                  q     <= q_next;
                end
                // the neighbour's count restarts the tank itself
                LAST: begin
                  q <= margin_code(q_stop, margin);
                  if (near) begin
                    done  <= 1'b1;
                    state <= IDLE;
                  end else begin
                    own_stop <= q_stop;
                    own_q    <= margin_code(q_stop, margin);
                    state    <= FINAL;
                  end
                end
                default: begin
                  no_toggle <= 1'b1;
                  done      <= 1'b1;
                  state     <= IDLE;
                end
              endcase
            end

          FINAL:
            if (probe_done) begin
              done  <= 1'b1;
              state <= IDLE;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
