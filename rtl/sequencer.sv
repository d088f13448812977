// Calibration sequencer. From reset release, pd falling, CTRL.recal, an
// accepted RATIO write or (with auto-relock) a loss of lock it runs the steps
// bias start, coarse band, loss trim, fine band, re-trim, acquisition and lock,
// handing each search to its block and timing every step against a watchdog.
// After a re-trim the fine band step runs again to compare the band with its
// neighbour, each at its own trim. A lock window that fails sends the loop
// back to acquisition, and both steps share one watchdog from hold falling.
// A failure leaves the codes where they are with hold on and names its cause.
module sequencer
  import rungyro_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       pd,
  input  logic       recal,
  input  logic       ratio_written,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       auto_relock,
  input  logic [3:0] trim_margin,

  // probe
  input  logic       kick_request,
  input  logic       probe_done,
  input  logic [7:0] probe_count,
  output logic       probe_start,

  // band search and loss trim
  output logic       clear,
  output logic       abort,
  output logic       start_coarse,
  output logic       start_fine,
  output logic       start_compare,
  output logic       start_trim,
  output logic       start_retrim,
  output logic       start_load,
  input  logic       band_done,
  input  logic       band_moved,
  input  logic       band_range_fail,
  input  logic       band_no_toggle,
  input  logic       trim_done,
  input  logic       trim_no_toggle,

  // lock detect
  output logic       settle,
  output logic       lock_enable,
  input  logic       quiet,
  input  logic       detect_lock,
  input  logic       detect_lost,
  input  logic       detect_miss,

  // outputs
  output logic [3:0] step,
  output logic [3:0] cause,
  output logic       en,
  output logic       hold,
  output logic       fast,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail
);

  logic       started;
  logic       relock;
  logic       vco_on;
  logic [9:0] timer;
  logic       begin_cal;

  assign begin_cal = !pd && (!started || recal || ratio_written || relock);

  assign clear       = begin_cal;
  assign settle      = (step == ST_ACQ);
  assign lock_enable = (step == ST_LOCK) || (step == ST_LOCKED);
  assign probe_start = (step == ST_BIAS) && !vco_on && (timer == 10'(BIAS_CYCLES - 1));

  // watchdog of the running step
  logic [9:0] watchdog;
  logic       calibrating;

  always_comb begin
    case (step)
      ST_BIAS:   watchdog = 10'(WATCHDOG_BIAS);
      ST_COARSE: watchdog = 10'(WATCHDOG_COARSE);
      ST_TRIM:   watchdog = 10'(WATCHDOG_TRIM);
      ST_FINE:   watchdog = 10'(WATCHDOG_FINE);
      // the longer of 10 probes from RETRIM_ABOVE down to q_stop 4 codes
      // lower and (margin + 1) probes of a search from q + 4, each 20 cycles,
      // with two restarts and the 12-cycle wait, plus 25 %
      ST_RETRIM: watchdog = ((trim_margin > 4'd9) ? {6'd0, trim_margin} + 10'd1 : 10'd10) * 10'd25 + 10'd18;
      ST_ACQ:    watchdog = 10'(WATCHDOG_ACQ);
      ST_LOCK:   watchdog = 10'(WATCHDOG_LOCK);
      default:   watchdog = 10'h3ff;
    endcase
  end

  assign calibrating = (step >= ST_BIAS) && (step <= ST_LOCK);

  // pending failure and its cause
  logic       fail;
  logic [3:0] fail_cause;

  always_comb begin
    fail       = 1'b0;
    fail_cause = CAUSE_NONE;
    case (step)
      ST_BIAS:
        if (probe_done && probe_count < 8'(STOP_EDGES)) begin
          fail       = 1'b1;
          fail_cause = CAUSE_NO_TOGGLE;
        end
      ST_TRIM, ST_RETRIM:
        if (trim_done && trim_no_toggle) begin
          fail       = 1'b1;
          fail_cause = CAUSE_NO_TOGGLE;
        end
      ST_FINE:
        if (band_done && (band_no_toggle || band_range_fail)) begin
          fail       = 1'b1;
          fail_cause = band_no_toggle ? CAUSE_NO_TOGGLE : CAUSE_RANGE;
        end
      default: ;
    endcase
    if (!fail && calibrating && timer >= watchdog) begin
      fail       = 1'b1;
      fail_cause = CAUSE_WATCHDOG | step;
    end
  end

  assign abort = pd || fail;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= ST_OFF;
      started      <= 1'b0;
      relock       <= 1'b0;
      vco_on       <= 1'b0;
      timer        <= '0;
      cause        <= CAUSE_NONE;
      en           <= 1'b0;
      hold         <= 1'b1;
      fast         <= 1'b1;
      lock         <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      start_coarse <= 1'b0;
      start_fine    <= 1'b0;
      start_compare <= 1'b0;
      start_trim    <= 1'b0;
      start_retrim  <= 1'b0;
      start_load    <= 1'b0;
    end else begin
      start_coarse  <= 1'b0;
      start_fine    <= 1'b0;
      start_compare <= 1'b0;
      start_trim   <= 1'b0;
      start_retrim <= 1'b0;
      start_load   <= 1'b0;
      relock       <= 1'b0;
      if (timer != 10'h3ff) timer <= timer + 10'd1;

      if (pd) begin
        step     <= ST_OFF;
        started  <= 1'b0;
        vco_on   <= 1'b0;
        en       <= 1'b0;
        hold     <= 1'b1;
        fast     <= 1'b1;
        lock     <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;

      end else if (begin_cal) begin
        step     <= ST_BIAS;
        started  <= 1'b1;
        timer    <= '0;
        vco_on   <= 1'b0;
        en       <= 1'b0;
        hold     <= 1'b1;
        fast     <= 1'b1;
        lock     <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        // a relock keeps the cause that started it
        if (!relock) cause <= CAUSE_NONE;

      end else if (fail) begin
        step     <= ST_FAILED;
        cause    <= fail_cause;
        cal_fail <= 1'b1;
        hold     <= 1'b1;
        fast     <= 1'b1;
        lock     <= 1'b0;
        en       <= vco_on && !kick_request;

      end else begin
        // a restart holds en low for the one cycle of the probe's kick
        en   <= (vco_on || probe_start) && !kick_request;
        lock <= detect_lock && lock_enable;
        if (probe_start) vco_on <= 1'b1;

        case (step)
          ST_BIAS:
            if (probe_done) begin
              timer <= '0;
              if (!band_override) begin
                step         <= ST_COARSE;
                start_coarse <= 1'b1;
              end else begin
                step       <= ST_TRIM;
                start_trim <= !trim_override;
                start_load <= trim_override;
              end
            end

          ST_COARSE:
            if (band_done) begin
              timer      <= '0;
              step       <= ST_TRIM;
              start_trim <= !trim_override;
              start_load <= trim_override;
            end

          ST_TRIM:
            if (trim_done) begin
              timer <= '0;
              if (band_override) begin
                step <= ST_ACQ;
                hold <= 1'b0;
                fast <= 1'b0;
              end else begin
                step       <= ST_FINE;
                start_fine <= 1'b1;
              end
            end

          // a trim override keeps q, so the comparison follows at once
          ST_FINE:
            if (band_done) begin
              timer <= '0;
              if (band_moved && !trim_override) begin
                step         <= ST_RETRIM;
                start_retrim <= 1'b1;
              end else if (band_moved) begin
                start_compare <= 1'b1;
              end else begin
                step <= ST_ACQ;
                hold <= 1'b0;
                fast <= 1'b0;
              end
            end

          ST_RETRIM:
            if (trim_done) begin
              timer         <= '0;
              step          <= ST_FINE;
              start_compare <= 1'b1;
            end

          // the timer runs on from hold falling through both steps
          ST_ACQ:
            if (quiet) step <= ST_LOCK;

          ST_LOCK:
            if (detect_lock) begin
              step     <= ST_LOCKED;
              cal_done <= 1'b1;
            end else if (detect_miss) begin
              step <= ST_ACQ;
            end

          ST_LOCKED:
            if (detect_lost) begin
              cause  <= CAUSE_LOCK_LOST;
              relock <= auto_relock;
            end

          default: ;
        endcase
      end
    end

endmodule
