// Self-checking testbench of the calibration logic around the analog model
`timescale 1ps / 1ps
module logic_tb;
  import rungyro_pkg::*;

  localparam real T_REF = 4000.0;  // ps
  localparam int  RESET_MARGIN = 10;

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic [3:0] addr    = '0;
  logic [7:0] wdata   = '0;
  logic       wr      = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [3:0] m;
  logic [3:0] icode;
  logic       hold;
  logic       en;
  logic       pd;
  logic       fast;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;
  logic       fb_clk;
  logic       wide;

  rungyro_logic dut (.*);

  analog_model model (
    .ref_clk,
    .band,
    .trim,
    .m,
    .hold,
    .en,
    .pd,
    .fb_clk,
    .wide
  );

  always #2000 ref_clk = ~ref_clk;

  // bookkeeping
  int      failures = 0;
  int      checks = 0;
  string   case_name = "reset";
  realtime t_mark;
  int      step_cycles [16];
  bit      visited [16];
  int      overrange_reads;
  int      probe_reads = 0;
  int      retrim_band;
  int      retrim_trim;
  string   fine_visits;
  int      acq_returns;
  int      window_hits;   // lock windows still to be disturbed

  // Cases known to miss the band choice, with the reason in the design notes.
  // Their failed band checks print as MISS and count in misses, not in
  // failures; every other check of theirs still fails. A listed case whose
  // band checks all pass counts as a failure, so that the list is kept up
  // to date.
  string listed_misses [$] = {};
  int    misses = 0;
  int    case_misses = 0;

  function automatic bit listed(input string name);
    foreach (listed_misses[i])
      if (listed_misses[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic check_band(input bit ok, input string what);
    if (!ok && listed(case_name)) begin
      checks++;
      misses++;
      case_misses++;
      $display("MISS %s: %s", case_name, what);
    end else begin
      check(ok, what);
    end
  endtask

  task automatic end_case();
    if (listed(case_name) && case_misses == 0) begin
      failures++;
      $display("FAIL %s: listed as a miss but passed every check", case_name);
    end
    case_misses = 0;
  endtask

  task automatic begin_case(input string name);
    end_case();
    case_name = name;
    for (int s = 0; s < 16; s++) begin
      step_cycles[s] = 0;
      visited[s]     = 1'b0;
    end
    overrange_reads = 0;
    retrim_band     = -1;
    retrim_trim     = -1;
    fine_visits     = "";
    acq_returns     = 0;
    window_hits     = 0;
    model.set_defaults();
  endtask

  // register port, driven away from the sampling edge
  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr  = a;
    wdata = d;
    wr    = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n  = 1'b1;
    t_mark = $realtime;
    // the reset is released on ref_clk two edges later
    cycles(2);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // until lock or cal_fail, at most max_cycles
  task automatic wait_calibration(input int max_cycles, output real lock_us);
    int n;
    n = 0;
    while (n < max_cycles && !(lock && cal_done) && !cal_fail) begin
      @(posedge ref_clk);
      n++;
    end
    #1;
    lock_us = ($realtime - t_mark) / 1.0e6;
  endtask

  task automatic wait_step(input logic [3:0] s, input int max_cycles);
    int n;
    n = 0;
    while (n < max_cycles && dut.step != s) begin
      @(posedge ref_clk);
      n++;
    end
    check(dut.step == s, $sformatf("step %0d not reached", s));
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // expected result from the model
  function automatic real target_hz();
    return 2.0 * real'(model.divide_ratio(m)) * 250.0e6;
  endfunction

  function automatic int trimmed(input int b, input int margin);
    return (model.q_stop[b] + margin > 31) ? 31 : model.q_stop[b] + margin;
  endfunction

  // the re-trim's watchdog, as in the sequencer
  function automatic int retrim_watchdog(input int margin);
    return ((margin > 9) ? margin + 1 : 10) * 25 + 18;
  endfunction

  function automatic real band_error(input int b, input int margin);
    return $ln(model.centre(b, trimmed(b, margin)) / target_hz());
  endfunction

  function automatic int best_band(input int margin);
    int best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if (magnitude(band_error(b, margin)) < magnitude(band_error(best, margin))) best = b;
    return best;
  endfunction

  // locked, with a band no more than two counts in 64 worse than the best
  // and at least 2 % of fine range left, and the trim at q_stop + margin
  task automatic check_locked(input int margin, input logic [3:0] cause_expected);
    logic [7:0] d;
    int         best;
    real        error;
    best  = best_band(margin);
    error = $exp(band_error(int'(band), margin)) - 1.0;
    check(lock && cal_done && !cal_fail, "not locked");
    check(!hold && !fast && en && !pd, "hold, fast, en or pd wrong in lock");
    check_band(magnitude(band_error(int'(band), margin)) <= magnitude(band_error(best, margin)) + 0.031,
               $sformatf("band %0d chosen, best %0d", band, best));
    check_band(error <= 0.05 && error >= -0.05,
          $sformatf("band %0d is %.2f %% off the target", band, 100.0 * error));
    check(int'(trim) == trimmed(int'(band), margin),
          $sformatf("trim %0d, expected %0d", trim, trimmed(int'(band), margin)));
    check(icode == dut.icp_table[band * 4 +: 4], "icode is not the table entry of the band");
    reg_read(ADDR_STATUS, d);
    check(d == {cause_expected, 4'b0011}, $sformatf("STATUS %02h", d));
    reg_read(ADDR_BAND, d);
    check(d == {ST_LOCKED, band}, $sformatf("BAND %02h", d));
    reg_read(ADDR_TRIM, d);
    check(d == {3'b000, trim}, $sformatf("TRIM %02h", d));
  endtask

  task automatic check_failed(input logic [3:0] cause_expected);
    logic [7:0] d;
    check(cal_fail && !cal_done && !lock, "cal_fail not raised");
    check(hold && en, "loop not left at hold with the VCO on");
    reg_read(ADDR_STATUS, d);
    check(d == {cause_expected, 4'b0100}, $sformatf("STATUS %02h", d));
    reg_read(ADDR_BAND, d);
    check(d[7:4] == ST_FAILED && d[3:0] == band, $sformatf("BAND %02h", d));
  endtask

  function automatic string steps_text();
    string s;
    s = "";
    for (int i = 1; i <= 7; i++) s = {s, $sformatf(" %0d", step_cycles[i])};
    return s;
  endfunction

  // Monitors -------------------------------------------------------------

  // cycles spent in each step, and the codes the re-trim left
  logic [3:0] step_last = ST_OFF;
  always @(posedge ref_clk) begin
    #2;
    if (step_last == ST_RETRIM && dut.step != ST_RETRIM) begin
      retrim_band = int'(band);
      retrim_trim = int'(trim);
    end
    if (step_last == ST_LOCK && dut.step == ST_ACQ) acq_returns++;
    step_last = dut.step;
    step_cycles[dut.step]++;
    visited[dut.step] = 1'b1;
    // hold is on everywhere but in acquisition and lock
    if (rst_n && dut.step != ST_ACQ && dut.step != ST_LOCK && dut.step != ST_LOCKED)
      check(hold, $sformatf("hold low in step %0d", dut.step));
    if (rst_n && pd)
      check(!en, "en high in power-down");
  end

  // cycles of each visit to the fine band step, which ends on band_done
  always @(negedge ref_clk)
    if (dut.step == ST_FINE && dut.band_done)
      fine_visits = {fine_visits, $sformatf(" %0d", dut.u_sequencer.timer + 10'd1)};

  // A phase error that swings back past Tref/16 after acquisition: `wide`
  // is held high for 4 cycles from the 8th cycle of a lock window, so that
  // the window fails. The model's own phase error depends on the band's
  // offset from the target, so forcing `wide` makes the hit the same in
  // every band.
  int lock_cycles = 0;
  always @(posedge ref_clk) begin
    #3;
    if (window_hits > 0 && dut.step == ST_LOCK) begin
      lock_cycles++;
      if (lock_cycles == 8) model.wide_force = 1'b1;
      if (lock_cycles == 12) begin
        model.wide_force = 1'b0;
        window_hits--;
      end
    end else begin
      lock_cycles = 0;
    end
  end

  // Every probe must count a tank that has been steady since its window
  // opened, and the count must be the fb edges of that window. Through the
  // synchroniser the window opens two cycles before the probe counts and
  // closes one cycle before done.
  realtime fall_times [1024];
  int      fall_count = 0;
  always @(negedge fb_clk) begin
    fall_times[fall_count % 1024] = $realtime;
    fall_count++;
  end

  realtime count_start;
  logic [1:0] probe_state_last = 2'd0;
  always @(posedge ref_clk) begin
    #2;
    if (dut.u_probe.state == 2'd3 && probe_state_last != 2'd3)
      count_start = $realtime - 2.0;
    if (dut.u_probe.done) begin
      realtime window_from;
      realtime window_to;
      int      expected;
      bit      near_edge;
      window_from = count_start - 2.0 * T_REF;
      window_to   = $realtime - 2.0 - T_REF;
      expected    = 0;
      near_edge   = 1'b0;
      for (int i = (fall_count > 1024 ? fall_count - 1024 : 0); i < fall_count; i++) begin
        realtime t;
        t = fall_times[i % 1024];
        if (t >= window_from && t < window_to) expected++;
        if (magnitude(t - window_from) < 2.0 || magnitude(t - window_to) < 2.0) near_edge = 1'b1;
      end
      if (dut.u_probe.window != 0) begin
        probe_reads++;
        check(model.state == model.RUNNING || model.state == model.OFF,
              "probe counted while the tank started or decayed");
        check(model.steady_since <= window_from - 1000.0,
              $sformatf("probe window opened %.1f ns after the tank settled",
                        (model.steady_since - window_from) / 1000.0));
        check(near_edge || int'(dut.u_probe.count) == expected,
              $sformatf("probe counted %0d, fb gave %0d", dut.u_probe.count, expected));
        if (dut.step == ST_COARSE && dut.u_probe.count < 8) overrange_reads++;
      end
    end
    probe_state_last = dut.u_probe.state;
  end

  // Cases ----------------------------------------------------------------

  real lock_us;

  string corner_names [3] = '{"tt", "ss", "ff"};

  task automatic case_ratio(input int ratio, input int margin, input bit move_needed);
    reset_dut();
    if (margin != RESET_MARGIN) reg_write(ADDR_TRIM_MARGIN, 8'(margin));
    reg_write(ADDR_RATIO, 8'(ratio));
    wait_calibration(2000, lock_us);
    check(m == 4'(ratio), $sformatf("ratio %0d, m = %0d", ratio, m));
    check_locked(margin, CAUSE_NONE);
    check(lock_us <= 5.0, $sformatf("lock took %.3f us", lock_us));
    if (move_needed) begin
      check(visited[ST_RETRIM], "band did not move, so the re-trim was not run");
      check(step_cycles[ST_RETRIM] <= retrim_watchdog(margin), "re-trim over its watchdog");
    end
    $display("case %s: N = %0d band %0d (coarse %0d, best %0d) q %0d, %.2f %% off, lock %.3f us, steps%s, fine band visits%s",
             case_name, 2 * ratio, band, dut.u_band_search.coarse_band, best_band(margin), trim,
             100.0 * ($exp(band_error(int'(band), margin)) - 1.0), lock_us, steps_text(), fine_visits);
  endtask

  initial begin
    logic [7:0] d;

    // reset values
    begin_case("reset values");
    reset_dut();
    reg_read(ADDR_CTRL, d);        check(d == 8'h10, $sformatf("CTRL %02h", d));
    reg_read(ADDR_RATIO, d);       check(d == 8'h0a, $sformatf("RATIO %02h", d));
    reg_read(ADDR_BAND_OVR, d);    check(d == 8'h08, $sformatf("BAND_OVR %02h", d));
    reg_read(ADDR_TRIM_OVR, d);    check(d == 8'h1f, $sformatf("TRIM_OVR %02h", d));
    reg_read(ADDR_TRIM_MARGIN, d); check(d == 8'h0a, $sformatf("TRIM_MARGIN %02h", d));
    reg_read(ADDR_STATUS, d);      check(d == 8'h00, $sformatf("STATUS %02h", d));
    for (int a = 8; a < 16; a++) begin
      reg_read(4'(a), d);
      check(d == {ICODE_RESET, ICODE_RESET}, $sformatf("ICP byte %0d %02h", a - 8, d));
    end
    check(hold && fast && !pd && m == 4'd10, "outputs after reset");

    // normal calibration at each ratio, with the bands of each corner
    foreach (corner_names[c]) begin
      for (int ratio = 8; ratio <= 12; ratio++) begin
        begin_case($sformatf("ratio %0d, %s", ratio, corner_names[c]));
        model.set_corner(corner_names[c]);
        case_ratio(ratio, RESET_MARGIN, 1'b0);
        $display("lock_us_%s_n%0d = %.3f", corner_names[c], 2 * ratio, lock_us);
      end
    end

    // Re-trim at the largest margin after a band move, at each ratio. q_stop
    // is 11 up to band B and 12 above it, and the target sits 1.5 % above band
    // B at q = 12 + 15. At q = 31 band B + 3 reads at least 16 edges, so the
    // coarse search ends one or two bands above B whatever the count phase,
    // the fine choice at q = 27 moves to B, and the re-trim runs from
    // 12 + RETRIM_ABOVE down to a q_stop one code lower: 7 probes.
    for (int ratio = 8; ratio <= 12; ratio++) begin
      int target_band;
      begin_case($sformatf("re-trim margin 15, ratio %0d", ratio));
      case (ratio)
        8:       target_band = 5;
        9:       target_band = 6;
        10:      target_band = 8;
        11:      target_band = 10;
        default: target_band = 11;
      endcase
      for (int b = 0; b < 16; b++) model.q_stop[b] = (b <= target_band) ? 11 : 12;
      model.offset = 2.0 * real'(ratio) * 250.0e6 / (1.015 * model.centre(target_band, 27));
      case_ratio(ratio, 15, 1'b1);
      check(band == 4'(target_band), $sformatf("band %0d, target near band %0d", band, target_band));
    end

    // the same at the reset margin, N = 20: 7 probes
    begin_case("re-trim margin 10, ratio 10");
    for (int b = 0; b < 16; b++) model.q_stop[b] = (b <= 8) ? 11 : 12;
    model.offset = 5.0e9 / (1.015 * model.centre(8, 22));
    case_ratio(10, RESET_MARGIN, 1'b1);
    check(band == 4'd8, $sformatf("band %0d, target near band 8", band));

    // q_stop three codes lower in the new band: 9 probes from 14 +
    // RETRIM_ABOVE. Band 8 then runs 10 % above the count that chose it, so
    // the comparison at its own trim must move on to band 7.
    begin_case("re-trim margin 10, q_stop three codes lower, ratio 10");
    for (int b = 0; b < 16; b++) model.q_stop[b] = (b <= 8) ? 11 : 14;
    model.offset = 5.0e9 / (1.015 * model.centre(8, 24));
    reset_dut();
    wait_calibration(2000, lock_us);
    check(visited[ST_RETRIM] && visited[ST_ACQ], "re-trim did not finish");
    check(step_cycles[ST_RETRIM] <= retrim_watchdog(RESET_MARGIN), "re-trim over its watchdog");
    check(retrim_trim == 21 && retrim_band == 8,
          $sformatf("band %0d trim %0d after the re-trim", retrim_band, retrim_trim));
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'd7, $sformatf("band %0d, expected 7", band));
    $display("case %s: band %0d q %0d (re-trim left band %0d q %0d), lock %.3f us, steps%s", case_name,
             band, trim, retrim_band, retrim_trim, lock_us, steps_text());

    // no band reaches the target
    // The slow corner's bands 20 % slow: band 15 at its own trim is 12 % below
    // 6 GHz, while band 8 at q = 31 stays above half the target, so step 1
    // sees the VCO toggle.
    begin_case("cal_fail, bands too slow");
    model.set_corner("ss");
    model.offset = 0.8;
    reset_dut();
    reg_write(ADDR_RATIO, 8'd12);
    wait_calibration(2000, lock_us);
    check_failed(CAUSE_RANGE);
    check(band == 4'd15, $sformatf("left at band %0d", band));
    cycles(200);
    check(cal_fail && hold && !lock, "did not stay failed");

    begin_case("cal_fail, bands too fast");
    model.offset = 1.6;
    reset_dut();
    reg_write(ADDR_RATIO, 8'd8);
    wait_calibration(2000, lock_us);
    check_failed(CAUSE_RANGE);
    check(band == 4'd0, $sformatf("left at band %0d", band));

    // tank never starts
    begin_case("cal_fail, no oscillation at q = 31");
    model.set_q_stop(31, 0);
    reset_dut();
    wait_calibration(2000, lock_us);
    check_failed(CAUSE_NO_TOGGLE);
    check(visited[ST_BIAS] && !visited[ST_COARSE], "failed after step 1");

    // acquisition never settles
    begin_case("cal_fail, watchdog in acquisition");
    model.wide_force = 1'b1;
    reset_dut();
    wait_calibration(2000, lock_us);
    check_failed(CAUSE_WATCHDOG | ST_ACQ);
    check(step_cycles[ST_ACQ] == WATCHDOG_ACQ + 1,
          $sformatf("acquisition watchdog after %0d cycles", step_cycles[ST_ACQ]));

    // Ties between two bands at N = 20, with q_stop 14 in every band so that
    // the fine choice counts at the final code. Bands 8 and 9 are 7.7 % apart.
    begin_case("tie, target midway between bands 8 and 9");
    model.set_q_stop(14, 0);
    model.offset = 5.0e9 / $sqrt(model.centre(8, 24) * model.centre(9, 24));
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'd8 || band == 4'd9, $sformatf("band %0d", band));
    $display("case %s: band %0d", case_name, band);

    begin_case("tie, bands at 0.988 and 1.064 of the target");
    model.set_q_stop(14, 0);
    model.offset = 0.988 * 5.0e9 / model.centre(8, 24);
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'd8, $sformatf("band %0d", band));

    begin_case("tie, bands at 0.940 and 1.012 of the target");
    model.set_q_stop(14, 0);
    model.offset = 1.012 * 5.0e9 / model.centre(9, 24);
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'd9, $sformatf("band %0d", band));

    // A neighbour that never starts at its own trim reads 0 edges and stops
    // the tank, so the way back to band 8 must restart it. The bands are those
    // of the tie at 0.988, with band 9 dead at every code; the coarse search
    // ends at band 11 and the fine move goes straight to 8, so band 9 is first
    // seen by the comparison.
    begin_case("neighbour dead at its own trim");
    model.set_q_stop(14, 0);
    model.q_stop[9] = 31;
    model.offset = 0.988 * 5.0e9 / model.centre(8, 24);
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'd8, $sformatf("band %0d", band));
    $display("case %s: band %0d (coarse %0d) q %0d, steps%s, fine band visits%s", case_name, band,
             dut.u_band_search.coarse_band, trim, steps_text(), fine_visits);

    // restarts
    begin_case("restart during the trim");
    reset_dut();
    wait_step(ST_TRIM, 400);
    cycles(40);
    t_mark = $realtime;
    reg_write(ADDR_CTRL, 8'h12);
    cycles(3);
    check(dut.step == ST_BIAS && !en, "recal did not restart step 1");
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);

    begin_case("restart while locked");
    reg_write(ADDR_CTRL, 8'h12);
    t_mark = $realtime;
    cycles(3);
    check(!lock && !cal_done && hold, "recal did not drop lock");
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);

    // Over range at N = 20 with the slow corner's bands 2 % fast, q_stop 26 in
    // every band and dividers that drop edges above 5.3 GHz. The coarse search
    // keeps band 8, reads band 12 (5.39 GHz at q = 31) as over range, keeps 10
    // and clears 11. The trim then ends at 31 whatever code it reads as the
    // stop, because f rises past the divider limit only a few codes from 31.
    begin_case("over-range");
    model.set_corner("ss");
    model.set_q_stop(26, 0);
    model.divider_max = 5.3e9;
    model.offset      = 1.02;
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(overrange_reads > 0, "no probe of the coarse search read over-range");
    $display("case %s: %0d over-range reads, band %0d (coarse %0d)", case_name, overrange_reads, band,
             dut.u_band_search.coarse_band);

    // 1 % off frequency with the control at its end (lock detect by wide)
    begin_case("loss of lock at 1 %, no auto-relock");
    reset_dut();
    reg_write(ADDR_CTRL, 8'h00);
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    begin
      real saturated;
      int  n;
      saturated  = model.centre(int'(band), int'(trim)) * (1.0 + model.fine_range) / target_hz();
      model.kick = 0.99 / saturated - 1.0;
      n = 0;
      while (lock && n < 200) begin
        @(posedge ref_clk);
        n++;
      end
      check(!lock, "lock held at 1 % frequency error");
      check(n <= 40, $sformatf("lock dropped %0d cycles after the error", n));
      $display("case %s: lock dropped after %0d cycles", case_name, n);
    end
    cycles(300);
    reg_read(ADDR_STATUS, d);
    check(d == {CAUSE_LOCK_LOST, 4'b0010}, $sformatf("STATUS %02h", d));
    check(dut.step == ST_LOCKED && hold == 1'b0, "recalibrated without auto-relock");

    begin_case("loss of lock at 1 %, auto-relock");
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    begin
      real saturated;
      saturated  = model.centre(int'(band), int'(trim)) * (1.0 - model.fine_range) / target_hz();
      model.kick = 1.01 / saturated - 1.0;
      model.offset = model.offset * (1.0 + model.kick);
      model.kick = 0.0;
    end
    cycles(60);
    check(!lock && dut.step != ST_LOCKED, "no recalibration after the loss");
    t_mark = $realtime;
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_LOCK_LOST);

    // wide never seen, so the count must catch a 10 % error
    begin_case("loss of lock by count");
    reset_dut();
    reg_write(ADDR_CTRL, 8'h00);
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    model.wide_enable = 1'b0;
    begin
      real saturated;
      saturated  = model.centre(int'(band), int'(trim)) * (1.0 - model.fine_range) / target_hz();
      model.kick = 1.10 / saturated - 1.0;
    end
    cycles(100);
    check(!lock, "lock held at 10 % frequency error");

    // refused ratios
    begin_case("refused ratio");
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    for (int code = 13; code <= 15; code++) begin
      reg_write(ADDR_RATIO, 8'(code));
      cycles(2);
      reg_read(ADDR_STATUS, d);
      check(d == 8'h0b, $sformatf("STATUS %02h after RATIO %0d", d, code));
      check(m == 4'd10 && lock && dut.step == ST_LOCKED, $sformatf("RATIO %0d taken", code));
    end
    reg_write(ADDR_RATIO, 8'd7);
    reg_read(ADDR_RATIO, d);
    check(d == 8'h0a, "RATIO 7 taken");
    reg_write(ADDR_RATIO, 8'd11);
    t_mark = $realtime;
    cycles(3);
    reg_read(ADDR_STATUS, d);
    check(d[3] == 1'b0 && m == 4'd11 && !lock, "RATIO 11 refused or did not restart");
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);

    // overrides
    begin_case("band override");
    reset_dut();
    reg_write(ADDR_BAND_OVR, 8'(best_band(RESET_MARGIN)));
    reg_write(ADDR_CTRL, 8'h16);
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(band == 4'(best_band(RESET_MARGIN)), "band is not the override");
    check(!visited[ST_COARSE] && !visited[ST_FINE] && !visited[ST_RETRIM], "band search ran");

    begin_case("trim override");
    reset_dut();
    reg_write(ADDR_TRIM_OVR, 8'd20);
    reg_write(ADDR_CTRL, 8'h1a);
    wait_calibration(2000, lock_us);
    check(lock && trim == 5'd20, $sformatf("trim %0d", trim));
    check(visited[ST_COARSE] && visited[ST_FINE] && !visited[ST_RETRIM], "steps with a trim override");
    check(dut.u_loss_trim.state == 0 && step_cycles[ST_TRIM] < 20, "trim search ran");

    begin_case("band and trim override");
    reset_dut();
    reg_write(ADDR_BAND_OVR, 8'd8);
    reg_write(ADDR_TRIM_OVR, 8'd25);
    reg_write(ADDR_CTRL, 8'h1e);
    wait_calibration(2000, lock_us);
    check(lock && band == 4'd8 && trim == 5'd25, $sformatf("band %0d trim %0d", band, trim));
    check(!visited[ST_COARSE] && !visited[ST_FINE], "band search ran");

    // Icp table follows the band
    begin_case("icp table");
    reset_dut();
    for (int a = 8; a < 16; a++) reg_write(4'(a), 8'(((2 * (a - 8) + 1) << 4) | (2 * (a - 8))));
    reg_write(ADDR_CTRL, 8'h12);
    t_mark = $realtime;
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(icode == band, $sformatf("icode %0d in band %0d", icode, band));

    // power-down keeps the registers
    begin_case("power-down");
    reg_write(ADDR_TRIM_MARGIN, 8'd5);
    reg_write(ADDR_RATIO, 8'd9);
    cycles(3);
    wait_calibration(2000, lock_us);
    check_locked(5, CAUSE_NONE);
    reg_write(ADDR_CTRL, 8'h11);
    cycles(3);
    check(pd && !en && hold && fast && !lock && !cal_done, "power-down outputs");
    cycles(100);
    reg_read(ADDR_RATIO, d);       check(d == 8'h09, $sformatf("RATIO %02h in power-down", d));
    reg_read(ADDR_TRIM_MARGIN, d); check(d == 8'h05, $sformatf("TRIM_MARGIN %02h in power-down", d));
    reg_read(4'hb, d);             check(d == 8'h76, $sformatf("ICP byte 3 %02h in power-down", d));
    reg_read(ADDR_CTRL, d);        check(d == 8'h11, $sformatf("CTRL %02h in power-down", d));
    reg_write(ADDR_CTRL, 8'h10);
    t_mark = $realtime;
    wait_calibration(2000, lock_us);
    check_locked(5, CAUSE_NONE);
    check(m == 4'd9, "ratio lost in power-down");

    // The cases below run last. The model draws its start phases in turn
    // from one seed, and the band choices of the cases above depend on the
    // phase of the count, so new cases go here to leave those unchanged.

    // A lock window that fails after step 6 has passed sends the loop back to
    // step 6, and the second try locks within the shared watchdog.
    begin_case("lock window failed after acquisition");
    window_hits = 1;
    reset_dut();
    wait_calibration(2000, lock_us);
    check_locked(RESET_MARGIN, CAUSE_NONE);
    check(acq_returns == 1, $sformatf("%0d returns to acquisition", acq_returns));
    check(step_cycles[ST_ACQ] + step_cycles[ST_LOCK] <= WATCHDOG_ACQ,
          $sformatf("steps 6 and 7 took %0d cycles", step_cycles[ST_ACQ] + step_cycles[ST_LOCK]));
    check(lock_us <= 5.0, $sformatf("lock took %.3f us", lock_us));
    $display("case %s: lock %.3f us, steps%s", case_name, lock_us, steps_text());

    // every window fails, so the shared watchdog must end the calibration
    begin_case("cal_fail, every lock window fails");
    window_hits = 1000;
    reset_dut();
    wait_calibration(2000, lock_us);
    check(cal_fail && !lock, "cal_fail not raised");
    check(dut.cause == (CAUSE_WATCHDOG | ST_ACQ) || dut.cause == (CAUSE_WATCHDOG | ST_LOCK),
          $sformatf("cause %0d", dut.cause));
    check(acq_returns >= 2, $sformatf("%0d returns to acquisition", acq_returns));
    check(step_cycles[ST_ACQ] + step_cycles[ST_LOCK] == WATCHDOG_ACQ + 1,
          $sformatf("steps 6 and 7 took %0d cycles", step_cycles[ST_ACQ] + step_cycles[ST_LOCK]));
    check(hold && en, "loop not left at hold with the VCO on");
    window_hits = 0;

    // A band whose q_stop lies 5 codes above the old band's, against the
    // VCO's rule: the tank has stopped at the re-trim's first code (17), so it
    // is restarted at q + 4 = 31 and searched down to 17, 16 probes in all,
    // which only the margin's share of the watchdog covers. The band then
    // runs far below the target at q = 31, so the calibration may end with
    // cause 2 after the re-trim; only the re-trim is checked.
    for (int ratio = 8; ratio <= 12; ratio++) begin
      int target_band;
      begin_case($sformatf("re-trim margin 15, q_stop five codes higher, ratio %0d", ratio));
      case (ratio)
        8:       target_band = 5;
        9:       target_band = 6;
        10:      target_band = 8;
        11:      target_band = 10;
        default: target_band = 11;
      endcase
      for (int b = 0; b < 16; b++) model.q_stop[b] = (b <= target_band) ? 11 : 12;
      model.offset = 2.0 * real'(ratio) * 250.0e6 / (1.015 * model.centre(target_band, 27));
      model.q_stop[target_band] = 17;
      reset_dut();
      reg_write(ADDR_TRIM_MARGIN, 8'd15);
      reg_write(ADDR_RATIO, 8'(ratio));
      wait_calibration(2000, lock_us);
      check(visited[ST_RETRIM], "band did not move, so the re-trim was not run");
      check(step_cycles[ST_RETRIM] <= retrim_watchdog(15),
            $sformatf("re-trim took %0d cycles", step_cycles[ST_RETRIM]));
      check(retrim_band == target_band && retrim_trim == 31,
            $sformatf("band %0d trim %0d after the re-trim", retrim_band, retrim_trim));
      check(dut.cause != (CAUSE_WATCHDOG | ST_RETRIM), "re-trim watchdog expired");
      $display("case %s: re-trim %0d cycles, left band %0d q %0d; then %s at band %0d q %0d, cause %0d",
               case_name, step_cycles[ST_RETRIM], retrim_band, retrim_trim,
               lock ? "lock" : (cal_fail ? "cal_fail" : "neither"), band, trim, dut.cause);
    end

    // the probe monitor must have seen the probes of every calibration
    check(probe_reads > 500, $sformatf("probe monitor saw %0d probes", probe_reads));
    $display("probes checked: %0d", probe_reads);
    end_case();
    $display("checks = %0d", checks);
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
