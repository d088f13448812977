Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and who worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences and the CPU time of the
longest run). No simulation was run in that review. Each finding below was
fixed in the plan, and the last column names the test or run of this
repository that covers it today. "Part not built yet" means the row stands on
the pending list of the sign-off until that part exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Bands 6 to 7 % apart judged by a 32-cycle count (3.1 % a count) tie at 0.988 and 1.047 of the target, and the upper choice leaves 0.3 % of a ±5 % fine range.
     - serious
     - Final band and its nearer neighbour compared over 64 cycles each; fine range ±7 %.
     - The ``logic`` bench (``signoff sim signoff/rungyro.toml logic``) runs three tie cases, each band counted at its own trim: the target midway between bands 8 and 9, bands at 0.988 and 1.064 of the target (band 8 must win) and at 0.940 and 1.012 (band 9 must win). It reports 0 failures (logic notes, section "Testbench"). The fine range left for drift is row ``vco_drift_room`` of the ``vco`` bench, at least 2 % after half a band step and the 1.6 % count in every band. It is missed with 0.97 and −1.23 % at tt and ss (2.48 % at ff, ``signoff sim signoff/rungyro.toml vco --corner C``, VCO notes, section "Open points") and stands on the pending list.
   * - DR-2
     - The band was chosen at q = 31, where gm compression lowers f, so the trimmed tank sits one or two bands low and outside the fine range.
     - serious
     - Coarse search at q = 31, trim, fine choice at the final q, re-trim if the band moved; model f(band, q, control).
     - ``vco`` bench prints f and amplitude at q = 31 and at the calibrated q. The ``model`` bench (``signoff sim signoff/rungyro.toml model --corner C``) runs lock from reset at N = 16 to 24 with the logic, whose fine choice counts each band at its own trim and moves the coarse band back down (band 11 to band 8 at tt, N = 20). Every ratio locks at tt and ff, and at ss N = 20 ends in cal_fail on the lock step's watchdog (row lock_time, on the pending list; behavioural model notes, section "Results").
   * - DR-3
     - Linear band currents give steps from 11 % to 2.6 %, leaving a gap between bands 0 and 1 inside 3.9 to 6.2 GHz at ff.
     - serious
     - Thermometer legs sized for a geometric tail current.
     - ``vco`` bench prints every adjacent overlap and step at every corner.
   * - DR-4
     - res_scale 0.85 alone moves f by +17.6 % against an 18.2 % coverage margin; band 0 bottoms out near 4.2 GHz at ff.
     - serious
     - Coverage at tt from 3.05 GHz or below to 7.8 GHz or above.
     - Rows range_low and range_high of the ``vco`` bench, each corner with its own res_scale (ss 1.15, ff 0.85), are met: band 0 reaches 2.71, 2.46 and 3.35 GHz and band 15 reaches 8.21, 6.90 and 10.7 GHz at tt, ss and ff (``signoff sim signoff/rungyro.toml vco --corner C``, VCO notes, section "Results"), so the coverage asked at tt is met. ``make dr4`` runs tt with res_scale alone at 0.85 and 1.15, and no run of it on the second VCO is recorded.
   * - DR-5
     - At ss and 0.665 V no common mode serves an NMOS and a PMOS input with tails; one V-to-I side drops out and Kvco halves.
     - serious
     - One polarity per input: NMOS degenerated V-to-I without a tail at a control CM of 0.45 V, tank CM near 0.42 V with the PMOS pair AC-coupled.
     - ``vco`` bench (least tail margin, Kvco at the ends) at ss, tt and ff; cp bench over 0.39 to 0.51 V at each corner.
   * - DR-6
     - An Icp table holding Icp·Kvco flat makes loop gain go as 1/N; at N = 16 the bandwidth reaches 24 to 27 MHz and the margin 44.8°.
     - serious
     - One Icp for every band, the table trimming Icp·Kvco/N flat; fc about 6.5 MHz.
     - Model bench (``signoff sim signoff/rungyro.toml model --corner C``): loop.py over every band and ratio with R and C at both ends, rows phase_margin, bandwidth_low and bandwidth_high at tt, ss and ff, and the N = 16 case alone as row dr6_phase_margin at tt (57.5°, 8.54 to 13.3 MHz over all ratios at tt, behavioural model notes). The planted fault tests/faults/model_filter_c2.patch is caught by dr6_phase_margin.
   * - DR-7
     - At the trimmed amplitude a pair of 8-fin devices gives 50 ± 9.5 % duty for the worst of 30 seeds.
     - serious
     - AC-coupled resistive-feedback self-biased inverters.
     - Buffer bench over 30 seeds: part not built yet. The cml2cmos bench prints the duty cycle without mismatch.
   * - DR-8
     - The band search probes band 12 at ff (6.9 to 7.7 GHz), above the dividers' rating, so the search runs away to band 15.
     - serious
     - Dividers rated to the VCO's top at each corner; a low count reads as over-range.
     - Rows ``div2_top`` (16 GHz at tt, ss, ff and both crossings, against 11 GHz), ``counter_top`` and ``converter_top`` (8 GHz, against 5.5 GHz) of the ``div2``, ``counter`` and ``cml2cmos`` benches (their notes, section "Results"); the limits follow the second VCO's top, 10.7 GHz at ff. The logic bench's over-range case passes. ``make divider-chain`` (bench ``divchain``, ``signoff sim signoff/rungyro.toml divchain --corner C``) drives the chain from the second VCO at band 15, its calibrated trim (q_stop + 10 from the vco bench's small-signal run) and the top of the control, and a count error fails it: 8.19, 6.82 and 10.71 GHz at tt, ss and ff, no count error over 10, 8 and 14 fb periods.
   * - DR-9
     - The transistor lock run started from the VCO's DC point; the first reference edge set UP with no fb edge and the run ended before lock.
     - serious
     - Hold on and the reference held until the VCO and dividers run; a first pass for the fb edge times; the first reference edge 100 ps from an fb edge releases hold.
     - ``loop`` bench prints the first fb edge time, the offset of the first reference edge from it and the UP widths of cycles 1 to 8. The fb edge is taken from the same run, paused at 40 ns, rather than from a separate first pass.
   * - DR-10
     - A re-check probe was longer than its step's budget, and the restart wait (24 ns) shorter than the 30 ns start-up.
     - serious
     - 12-cycle wait after every code change or restart; watchdogs from the probe arithmetic plus 25 %.
     - Every probe waits 12 cycles, and a monitor of the ``logic`` bench checks in every case that each probe counts a tank that has been steady since its window opened. The restart cases (during the trim and while locked) pass. A restart holds en low for one reference cycle (4 ns), and rows ``vco_restart_running`` and ``vco_restart_rest`` of the ``vco`` bench restart the real tank with that pulse in 2.50, 4.00 and 1.00 ns at tt, ss and ff, met (``signoff sim signoff/rungyro.toml vco --corner C``). The model's lock time at ss (row lock_time, ``signoff sim signoff/rungyro.toml model --corner ss``) is missed, because N = 20 ends in cal_fail when the lock step's watchdog expires at 3.86 µs, and the other four ratios lock by 4.01 µs. It stands on the pending list.
   * - DR-11
     - Bias noise frequency-modulates the VCO by about −73 dBc/Hz at 1 MHz, above the whole VCO allowance.
     - serious
     - RC filter on ib_vco with its pole at 0.5 to 1 MHz, bypassed while the bias starts.
     - ``make bias-settle``: ib_vco within 0.3 % of its final value 100 ns after pd falls, at each corner (met: at most 0.005 %). Noise by source: part not built yet.
   * - DR-12
     - The benches as first sized came to about 3.7e9 device-timepoints, 55 to 109 minutes on 8 cores.
     - serious
     - A 1e9 device-timepoint budget, oscillator runs of at most 10 ns after an oscillating start, noise at ss only.
     - Every bench prints its device-timepoints; the datasheet records the measured cost and one timed CI run.

Second review of the plan
-------------------------

A second reading of the plan and the specification, again without
simulation, found four cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Loss of lock needs a count error of 2 in a 32-cycle window, which cannot occur below 3.1 % frequency error, so a loop whose control has saturated 2 % off frequency keeps lock high.
     - serious
     - Lock detect must also drop lock when the PFD pulses exceed Tref/16 for several reference cycles in a row; the PFD gains a delay-and-sample output for it. A bench case with a 1 % frequency error.
     - The PFD's ``wide`` output is rows ``pfd_wide_short`` and ``pfd_wide_long`` of the ``pfd`` bench (threshold 229.8, 249.7 and 214.5 ps at tt, ss and ff, PFD notes). Lock detect drops lock when ``wide`` is high in 4 reference cycles in a row. The ``logic`` bench cases "loss of lock at 1 %" (with and without auto-relock, lock dropped after 10 cycles) and "loss of lock by count" pass. The model passes the PFD's ``wide`` to the logic through d_cosim.
   * - R2-2
     - A trim set at one temperature end keeps its code across −40 to 125 °C, and a 20 % drift of the triode conductance against the tank's negative conductance uses up the whole 3-code margin.
     - serious
     - A gating bench that calibrates at each temperature end, keeps the codes, and requires 150 mVpp and lock range at the other end.
     - Still open and listed. The ``model`` bench (``signoff sim signoff/rungyro.toml model --corner C``) calibrates at each temperature end and runs the loop at the other, and every ratio is lost both ways at tt, ss and ff (rows model_cold_cal_hot_lost and model_hot_cal_cold_lost). The swing at the other end is not measured, because the VCO's temperature study has not been run. Both stand on the pending list (trim-across-temperature).
   * - R2-3
     - With the VCO stopped, the AC-coupled cml2cmos after the ÷2 sits at its trip point, and device noise amplified by three inverters can clock the counter, so the trim reads a dead oscillator as running.
     - serious
     - Hysteresis or a deliberate offset of several times the input noise in that instance, tested with injected noise at the worst mismatch seed.
     - The converter behind the divide-by-2 is now its own cell (cml2cmos_fb), DC-coupled with a set offset of 32 to 50 mV, and the divide-by-2 preamplifier rests latched with the tank stopped. Rows ``div2_stopped_clock`` and ``div2_stopped_converter`` (0 toggles and 0 edges in 5 ns with zero input), ``converter_rest_margin`` (offset over the .noise input noise, 145 to 199 against 8) and ``tank_rest_toggles`` (0) are met at tt, ss, ff and both crossings (cml2cmos and div2 notes). The noise-injection run at the worst mismatch seed was not made. In its place a 30-seed sweep outside the sign-off, not a row, gave a smallest offset of 18.3 mV (ss, −40 °C), at least 80 times the input noise. Row ``vco_divider_quiet`` of the ``vco`` bench checks that the divider stays still once the real tank has decayed. It is met at tt and ff (5.94 and 5.15 ns against at least 2) and missed at ss with 0.002 ns, where the band 0 tank decays slowly below 10 mVpp and the divide-by-2 keeps toggling on it (``signoff sim signoff/rungyro.toml vco --corner C``, VCO notes, section "Open points"). It stands on the pending list.
   * - R2-4
     - After a band move the step 5 re-trim needs 8 probes of 20 cycles plus the restart (0.69 µs) against a 0.40 µs budget and a 0.50 µs watchdog, so a healthy loop ends in cal_fail.
     - serious
     - The step 5 budget is (TRIM_MARGIN + 5) probes of 20 reference cycles plus a 12-cycle restart, and its watchdog that plus 25 %; the model runs all five ratios.
     - The re-trim now starts at the old band's q_stop + 5 and searches from q + 4 only when the tank has stopped there, and its watchdog is the longer of 10 and TRIM_MARGIN + 1 probes at 25 cycles each plus 18 (293 at margin 10, 418 at 15). At the reset margin of 10 the ``logic`` bench re-trims after a band move in 135 to 155 cycles, and in 195 with q_stop three codes lower in the new band. At margin 15 it takes 155 cycles, and 336 with q_stop five codes higher. The bench reports 0 failures (logic notes, sections "The sequence" and "Testbench"). The planted fault tests/faults/logic_retrim_watchdog.patch fixes the watchdog at the margin-10 figure, and the five margin-15 cases with q_stop five codes higher then end in cal_fail, 10 failures (``[[fault]]`` entry of the configuration, fails spec:logic_bench). In the ``model`` bench (``signoff sim signoff/rungyro.toml model --corner C``) lock from reset at N = 16 to 24 passes at tt, ss and ff (worst 3.80, 3.51 and 3.59 µs).

Review of the first transistor loop
-----------------------------------

The first landing, whose loop locked at tt on transistors, was read as a
designer would read it (netlists, benches, waveforms, and short block runs at
the corners and crossings), which gave R3-1 to R3-17. The revised plan was then
read once more by one reviewer who had only the specification and the plan
(RR-1 to RR-5). Last, the VCO's plan for its second cut was reviewed the same
way by a reviewer who had only the specification and that plan and ran no
circuit simulation (RV-1 to RV-16). Each case below changed a rule of the plan
or of the VCO's design. Figures of the ``vco`` bench below come from
``signoff sim signoff/rungyro.toml vco --corner C`` and are given at
tt, ss and ff in that order (VCO notes, section "Results"). Those of the
``model`` bench come from ``signoff sim signoff/rungyro.toml model --corner C``
(behavioural model notes, section "Results"), and those of the whole
transistor loop from ``make lock-C`` (loop notes). A row still missed
stands on the pending list of the sign-off, and a run not yet made is
named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - A slow differential mode at 0.14 to 0.43 GHz (the AC-coupled PMOS path against nearly lossless comp nodes) grew at q = 31: tt band 0 died by 30 ns, band 5 sagged from 167 to 133 mVpp, ff band 9 collapsed after 11 ns.
     - serious
     - The PMOS pair is DC-coupled from the tank through NMOS source followers, and the comp nodes carry no cross-coupled load, so the core is third order and the comp nodes are damped at every frequency. The bench fits the tank impedance from an .ac at the operating point in every band.
     - Rows ``vco_slow_modes`` (least decay rate of any mode below 1 GHz at q = 31, 0 and the edge, every band) and ``vco_start_envelope`` (envelope of a 30 ns start of the slowest band within 10 %) of the ``vco`` bench are met, with 108, 443 and 151 MHz of decay and 0.010, 0.021 and 0.018 % of spread.
   * - R3-2
     - q_stop was 30 in band 5 and 2 or below 0 from band 8 up, because the triode trim's gate sat at 0 V while the core's excess grew 3.3 times over the bands.
     - serious
     - Each trim bit switches a PMOS triode device whose gate sits at a replica of the inner loads' Vsg, fed from the tail reference, so its conductance follows the band current, and an NMOS device with its gate at vdd, whose drift with temperature is the opposite.
     - Rows ``vco_q_stop_low`` (at least 4), ``vco_q_stop_high`` (at most 21, so that the calibrated code q_stop + 10 exists), ``vco_q_stop_step`` (at most 1 code between adjacent bands) and ``vco_q_stop_confirm`` (transient against small signal in bands 0, 8 and 15, within 1 code) of the ``vco`` bench are met. q_stop runs from 14 to 17, 16 to 21 and 16, moves by at most 1, 1 and 0 codes between bands, and the transient agrees within 0, 1 and 1 code. The bench's temperature study (``VCO_BENCH_PART=temperature``) has not been run (pending list, trim-across-temperature).
   * - R3-3
     - The band current spanned 3.3 : 1 and f only 1.9 : 1, and the 224-fin NMOS tail left saturation in the upper bands (59 mV across it in band 15).
     - serious
     - The core runs at low current density, so f goes as about I^0.75. The band code is a cascade of four mirrors, each bit switching one leg at its gate, and a replica tail reference sets a 1000-fin NMOS tail.
     - Specification rows range_low, range_high and band_overlap are met (2.71, 2.46 and 3.35 GHz at the bottom, 8.21, 6.90 and 10.7 GHz at the top, at least 48.1, 20.8 and 58.5 % of a band), as are rows ``vco_bottom_margin``, ``vco_top_margin`` and ``vco_headroom`` (least Vds − Vdsat at the .op, 83.5, 48.8 and 103 mV against 30). Row ``vco_swing_headroom`` is missed at ss with 11.1 mV at the PMOS merge of band 15 (59.7 and 88.5 mV at tt and ff) and stands on the pending list. The crossings have not been run (VCO notes, section "Open points").
   * - R3-4
     - Band 8 ran 1 % below band 7 at tt, because the PMOS tail steps dropped the tank common mode.
     - serious
     - The PMOS tail copies the inner loads' current, so it follows band and control together with the NMOS tail, and no band bit steps the tank common mode.
     - Rows ``vco_step_low`` (at least 3 %) and ``vco_step_high`` (at most 10 %) of the ``vco`` bench, every adjacent pair at each corner, are met. The least steps are 3.57, 4.23 and 5.92 % and the largest 7.92, 7.83 and 7.58 %.
   * - R3-5
     - Bands 12 and 13 settled with the tank at 0.12 to 0.15 V and 1 to 3 µA after en.
     - serious
     - The tank is held at the common-mode reference while en is low, the sense pair feeds the comp nodes directly, and pull-ups and a clamp leave no state with the pairs off.
     - Rows ``vco_cm_low`` and ``vco_cm_high`` (tank common mode 0.35 to 0.48 V from 5 ns after en, every band) and ``vco_operating_point`` (an .op from the low state and a supply-ramp transient agree within 10 mV, bands 0 and 15) of the ``vco`` bench are met. The common mode stays within 0.423 to 0.444, 0.396 to 0.418 and 0.446 to 0.464 V, and the two solutions agree within 2.33, 5.90 and 0.479 mV.
   * - R3-6
     - The ``vco`` bench fed ib_vco from an ideal 20 µA / res_scale, which moves against the real bias block, so the loop's band landed about two bands off at ss and ff.
     - serious
     - Every VCO run has the real bias block in its deck (the ``vco`` bench lists bias among its cells), and the loop bench takes its band, trim and f(v) from ``vco_bench.loop_preset`` on the corner's own deck.
     - The configuration and benches/loop_bench.py. The ``loop`` bench takes band and trim from the corner's own deck and runs the whole loop at every corner in CI, where it holds 11, 10 and 10 locked cycles at tt, ss and ff (commit 3024f9f; loop notes, section "Results"). Row lock_corners is met.
   * - R3-7
     - A 1σ threshold offset on one 1-fin CM keeper gave −36.5 dBc of reference spur and about 230 ps of static phase offset (about −33.4 dBc for the four keepers together).
     - serious
     - The CMFB steers the pump's own sources, and no continuous current of the pump reaches the filter.
     - Rows ``cp_mismatch_spur`` and ``cp_mismatch_offset`` of the ``cp_mismatch`` bench over seeds 1 to 30 (``signoff sim -j 2 signoff/rungyro.toml cp_mismatch --corner tt,ss,ff``): worst spur −84.9, −69.7 and −79.6 dBc, worst offset 7.46, 7.91 and 7.79 ps at tt, ss and ff (pump notes). Its measurements are tested in tests/test_cp_mismatch.py.
   * - R3-8
     - From 0 V the filter common mode needed 3 to 5 µs to reach 0.45 V, while the band search assumed it at the centre from 0.2 µs.
     - serious
     - While hold is high a low-ohm copy of the 0.643 vdd divider drives both pump outputs, and transmission gates across R1 let C1 follow.
     - Rows ``cp_hold_200ns`` and ``cp_hold_release`` of the ``cp`` bench: at release 1.69, 3.14 and 0.90 mV at tt, ss and ff, 1.67 mV at ss, −40 °C and 1.78 mV at ff, 125 °C, 0.665 V (pump notes, section "Results").
   * - R3-9
     - Icp at icode 8 was 19 % low at ss and −40 °C and 31 % high at ff and 125 °C from an ideal reference, before the bias added its own drift, and the icode entry is fixed at calibration.
     - serious
     - The sinks are binary banks straight on ib_cp, the sources stacked pairs on a lifted reference line, and ib_cp is the sum of a PTAT and a CTAT current, each through a resistor that takes res_scale.
     - Rows ``cp_icp_r`` (4.40, 4.55 and 2.18 % at tt, ss and ff), ``cp_icp_r_temp_ends`` (``cp_dc`` at −40 and 125 °C at every corner, at most 6.05 %) and ``cp_icp_r_hot_low_supply`` (4.37 %), pump notes. The ``model`` bench runs loop.py calibrated cold and run hot and the reverse, and prints rows 2 for both. On the second VCO (``signoff sim signoff/rungyro.toml model --corner C``) every ratio is lost both ways at tt, ss and ff, although Icp at icode 8 moves only by −9 % and +3 % about tt, because f at fixed codes moves by about 15 % (rows model_cold_cal_hot_lost and model_hot_cal_cold_lost, on the pending list; behavioural model notes, section "Across temperature").
   * - R3-10
     - cp_tb stopped at ff, 125 °C, 0.665 V with "timestep too small" on the UP edge.
     - serious
     - Cause found: Newton diverged to NaN at a floating rail node that its switch pulled within one step longer than the switch's edge, and the device model has no voltage limiting. Gate tunnelling was not the cause. Every bench bounds the step to 5 ps across pump and PFD edges.
     - Row ``cp_icp_r_hot_low_supply`` runs every transient of the ``cp`` bench at that crossing (4.37 %, pump notes, section "Time step too small").
   * - R3-11
     - The loop bench printed locked_cycles for a run that never settled and exited 0, and a loop drifting 1 ps a cycle scored 39 locked cycles.
     - serious
     - locked_cycles counts only from the point where the error has settled with no trend, and a run that does not settle fails.
     - tests/test_measure.py::test_a_drifting_loop_scores_no_locked_cycle (1 ps a cycle either way scores 0) and ::test_settle_index_refuses_a_trend; tests/test_loop_bench.py::test_a_run_that_never_settles_fails.
   * - R3-12
     - benches/divider_chain.py printed count_error = 1 and exited 0.
     - serious
     - A count error fails the run.
     - tests/test_divider_chain.py::test_a_count_error_fails_the_run and ::test_a_dropped_fb_edge_is_a_count_error_of_16.
   * - R3-13
     - measure.cycle_counts gave 21 and 19 when a VCO edge fell 1 ps either side of a reference edge, so a locked loop scored 0.
     - serious
     - VCO periods in each reference cycle are counted by the phase interpolated at each edge.
     - tests/test_measure.py::test_cycle_counts_do_not_depend_on_edge_coincidence (edges 1 ps late and early give 20, 20, 20).
   * - R3-14
     - A ``stop when`` past the end of the tran ended silently, the next resume only warned, and the bench judged trim codes on a stale waveform. An empty slice in grow() aborted the whole ``vco`` bench.
     - serious
     - Session.advance fails a run that does not reach the time asked for. The ``vco`` bench reports a failed band and goes on to measure the others, and leaves the figures that need every band unmeasured, so the bench fails.
     - tests/test_ngspice.py::test_session_fails_a_run_that_stops_short and ::test_session_advances_to_the_time_asked; tests/test_measure.py::test_swing_refuses_an_empty_window; tests/test_vco_bench.py::test_report_leaves_the_range_unmeasured_when_a_band_fails.
   * - R3-15
     - The spur was read at the tank (vco_p − vco_n), but the row is at the output.
     - serious
     - The loop bench reads the spur at clk_out.
     - benches/loop_bench.py (``spur_dbc`` from ``v(clk_out)``); tests/test_measure.py::test_spur_of_a_square_clock. Row reference_spur of the ``loop`` bench is met with −74.5, −73.6 and −76.7 dBc at tt, ss and ff in CI (commit 3024f9f, loop notes).
   * - R3-16
     - The whole transistor loop took 47 minutes at tt and 51 at ss, at 2 ps steps, with a preset control about 0.5 % off, so each run acquired frequency as well as phase (+125 ps overshoot after a −100 ps start).
     - serious
     - The control is preset from the bench's own f(v) and corrected from the loop deck's own pre-roll, which keeps hold low and the pump at icode 0 (RR-1). Steps of 4 ps, then 3 and 2.5 ps after a time-step stop. Settled once the error stays within 20 ps of its final value and drifts by less than 1 ps in 8 cycles.
     - tests/test_loop_bench.py (the pre-roll, step and settling cases); the ``loop`` bench at every corner, with a 30-minute limit, and ``make loop-full`` for the full run. The bias block now starts at its operating point, the pre-roll no longer waits for ib_vco, and four cycles follow the settling. In CI (commit 3024f9f) the whole bench took 1433, 1482 and 1385 s of core time at tt, ss and ff with every core busy, within the 30 minutes, so CI runs the whole loop at every corner and row lock_corners is met.
   * - R3-17
     - rungyro/bench.py and rungyro/corners.py copied the corner table and ran decks at a corner themselves, the block benches were outside the configuration, and two benches drove ngspice with two copies of the same code.
     - serious
     - Every bench runs through ``signoff sim``. The block benches are deck benches of the configuration with the project's own rows, and rungyro/ngspice.py (``Corner.from_environment``, ``Session``) is the one driver. rungyro/bench.py is gone.
     - tests/test_ngspice.py::test_corner_comes_from_signoff_only. rungyro/corners.py is gone, and benches/cp_mismatch.py refuses to run outside ``signoff sim``.
   * - RR-1
     - Hold shorts the control to zero difference, so a 40 ns pre-roll under hold restarts the VCO at the band centre and turns the phase step into a frequency step of up to half a band (a 690 ps peak and 380 ns to settle).
     - serious
     - The pre-roll keeps hold low and the pump at icode 0, where the pump holds its rail switches off, so the preset control stays until the first reference edge.
     - Rows ``cp_icode0_drift`` and ``cp_icode0_drift_hot`` (control moved at most 0.12 mV in 40 ns at icode 0 with DN held high, pump notes); tests/test_loop_bench.py::test_a_missed_preroll_starts_again_at_the_corrected_control. Row loop_count of the ``loop`` bench is met with 0 count errors, and row loop_correction with a sign of 1, at tt, ss and ff in CI (commit 3024f9f, loop notes).
   * - RR-2
     - With a trim that follows the band current, a re-trim after a band move is 8 probes of 80 ns plus a restart (0.69 µs) against a 0.40 µs budget and a 0.50 µs watchdog, so every calibration whose band moves ends in cal_fail.
     - serious
     - Step 5 budgeted at (TRIM_MARGIN + 5) probes of 20 cycles plus a 12-cycle restart, and its watchdog that plus 25 %.
     - As R2-4.
   * - RR-3
     - q_stop 10 in band b and 14 in band b + 1 are both within 4 to 27, yet the step 4 probe of band b + 1 at band b's code runs one code below its q_stop and counts zero. The same 4-code move with temperature stops a VCO calibrated cold as the chip warms.
     - serious
     - q_stop moves by at most 1 code between adjacent bands and by at most 2 codes from −40 to 125 °C at a fixed band.
     - Row ``vco_q_stop_step`` of the ``vco`` bench is met (1, 1 and 0 codes). The bench's temperature study has not been run. The ``model`` bench's runs at −40 and 125 °C show q_stop rising by 3 to 7 codes over that span against the 2 allowed, and no row holds that move (behavioural model notes, section "Across temperature"; pending list, trim-across-temperature).
   * - RR-4
     - No block senses temperature and the icode entry is fixed at calibration. With half the measured Icp swing (1.27 : 1) on top of the plan's spread, a loop calibrated hot and then cooled has 4.2 MHz of bandwidth, and one calibrated cold and then heated 40° of margin and 25.8 MHz.
     - serious
     - The circuit holds the loop gain over temperature (Icp within ±10 % with the real bias, unless Kvco is shown to compensate), and loop.py runs calibrate-cold, run-hot and the reverse.
     - Model bench (``signoff sim signoff/rungyro.toml model --corner tt``, ss, ff): calibrated cold and run hot, and the reverse, lose all five ratios at every corner. Icp stays within −9 % and +3 %, but Kvco/f falls 2.4 to 2.7 times from −40 to 125 °C and f at fixed codes rises about 15 %, against a fine range of ±3 to ±12 % (rows model_cold_cal_hot_lost and model_hot_cal_cold_lost, on the pending list; behavioural model notes, section "Across temperature").
   * - RR-5
     - At 27 µs a device-timepoint the loop at three corners, a transient trim bisection, the control ends and the buffer's 180 runs came to 160 to 180 core-minutes before the model and block benches.
     - serious
     - The sign-off is budgeted at 200 core-minutes, faults included, and no bench over 30 minutes a corner. q_stop comes from small-signal analysis, and transients run only at the calibrated code, with three bands confirmed by transient.
     - Every command bench prints its core time. The ``vco`` bench's small-signal q_stop and its confirmation are rows ``vco_q_stop_*`` above. One whole ``bash .ci/run`` on a fresh clone of commit e3eb46c took 2940 s on 8 cores, and CI printed 192.1 core-minutes of CPU time for all it ran, faults, build and tests included, against 200 (datasheet, sections "Simulation cost" and "CI").
   * - RV-1
     - The calibrated code lands 2 to 3 codes above the real start threshold, which gives 148 to 181 mVpp at tt band 7, and f moves 4.3 % a code, so adjacent calibrated band steps spread from 1.3 to 11.5 %.
     - serious
     - A trim margin of 10 codes. The bench calibrates at q_stop + 10 and reads f and amplitude at that code.
     - Rows ``vco_amplitude`` (at least 150 mVpp at every band and control point, 186, 230 and 168 mVpp), ``vco_step_low``, ``vco_step_high`` and ``vco_q_stop_high`` of the ``vco`` bench are met. Row ``vco_drift_room`` is missed with 0.97 and −1.23 % at tt and ss and stands on the pending list. The logic's TRIM_MARGIN now resets to 10, and the ``logic`` bench passes with it (logic notes).
   * - RV-2
     - With the start threshold moving 1 to 2 codes over temperature, a calibration at one end leaves 0 to 148 mVpp at the other, and f moves about +20 % against the ±2 % of the frequency plan.
     - serious
     - The hybrid trim is meant to hold q_stop over temperature, and a loss of lock starts a new calibration (CTRL.auto-relock, set at reset).
     - Not run. The ``vco`` bench's temperature study (q_stop at −40 and 125 °C in every band, f and amplitude at fixed codes in bands 0, 8 and 15) has no row or make target and has not been run (VCO notes, section "Open points"). The ``model`` bench's runs at both ends lose every ratio both ways at tt, ss and ff (RR-4). Both stand on the pending list (trim-across-temperature). The logic bench's auto-relock case passes. Also listed as R2-2.
   * - RV-3
     - The coverage sum left out ss at −40 °C and the Kvco of each corner, so the margin was 3.4 %, not about 7 %, and the resistor pairing was not stated (−10 and +13 % in f).
     - serious
     - Coverage is judged at the three corners with their own res_scale (ss 1.15, ff 0.85), with the bench's measured f over the control, and the crossings are run outside CI and recorded.
     - Rows ``vco_bottom_margin`` (at most 3.78 GHz) and ``vco_top_margin`` (at least 6.39 GHz) of the ``vco`` bench are met with 2.71, 2.46 and 3.35 GHz and 8.21, 6.90 and 10.7 GHz. The crossings, ss at −40 °C and ff at 125 °C and 0.665 V, have not been run on the VCO (VCO notes, section "Open points").
   * - RV-4
     - The step from band 7 to 8 switches every leg at once and runs from 0.8 to 13.7 % with ±2 % stage errors.
     - serious
     - Every leg is switched at its gate, and each leg's ratio is drawn from the measured tail currents.
     - Rows ``vco_step_low`` and ``vco_step_high`` of the ``vco`` bench, every adjacent pair, are met, with steps of 3.57 to 7.92, 4.23 to 7.83 and 5.92 to 7.58 %.
   * - RV-5
     - At q = 31 the averaged pair gains use up the 1.5 margin of the latch rule at about 300 mVpp, the bench never ran q = 31, and an en pulse could not clear an offset state.
     - serious
     - The comp nodes lose their cross load, so the d margin grows. The bench runs every band at q = 31, and switches short the inner and the comp node pairs and hold the tank at its reference while en is low.
     - Row ``vco_d_margin`` (at least 1.5, every band) is met with 2.19, 2.37 and 2.15. Every band starts at q = 31, and its swing and f there (``amp_q31``, ``f_q31``) are printed. Rows ``vco_restart_running`` and ``vco_restart_rest`` of the ``vco`` bench are met (2.50, 4.00 and 1.00 ns).
   * - RV-6
     - The comp node is fixed by the NMOS merge's Vgs, so the PMOS pair at ss band 15 ends at −11 to +10 mV of margin, and the swing was not in the headroom table.
     - serious
     - NMOS merges of 960 fins and 400-fin followers, and the bench reads the margin through the swing as well as at the operating point.
     - Row ``vco_headroom`` is met at the .op (83.5, 48.8 and 103 mV). Row ``vco_swing_headroom`` (every current source and pair through the swing, at least 30 mV) is missed at ss, where band 15 leaves 11.1 mV at the PMOS merge and 27.5 mV at the follower sink (59.7 and 88.5 mV at tt and ff). It stands on the pending list.
   * - RV-7
     - A wider comp diode raises P_p/P_n, so the start fails above 0.72, the d margin gains only 1.29 to 1.43 times before that, and the tank common mode drifts toward 0.48 V.
     - serious
     - The comp cross load is removed, as proposed.
     - Rows ``vco_d_margin`` (2.19, 2.37 and 2.15), ``vco_cm_low`` and ``vco_cm_high`` (0.396 to 0.464 V over the corners) of the ``vco`` bench are met.
   * - RV-8
     - An .op seeded near the intended state cannot find a low state, and leakage grows 100 times or more from −40 to 125 °C while the pull-ups were only tripled.
     - serious
     - The bench finds the operating point from the low state and from a supply-ramp transient, and a clamp holds the tank up against the merges' leakage while en is low.
     - Row ``vco_operating_point`` (both within 10 mV of the .op, bands 0 and 15) of the ``vco`` bench is met with 2.33, 5.90 and 0.479 mV.
   * - RV-9
     - The tank common mode 5 ns after en was not measured, the pull-ups alone need 9 to 16 ns from 0 V, and the common-mode loop had a damping ratio near 0.02.
     - serious
     - The tank is held at the common-mode reference while en is low, and the common-mode loop is set near 1 GHz with a damping ratio near 0.5.
     - Rows ``vco_cm_low``, ``vco_cm_high`` (from 5 ns after en, 0.396 to 0.464 V over the corners) and ``vco_cm_damping`` (at least 0.42, from the common-mode .ac, 0.539, 0.546 and 0.513) of the ``vco`` bench are met.
   * - RV-10
     - Kvco was read 1 to 2.5 ns after a control step, while the common-mode loop, which carries about 1/6 of the tuning, rang with a 5.9 ns period.
     - serious
     - The common-mode loop is faster and damped (RV-9), and an .ac of the V-to-I in bands 0, 8 and 15 gives its gain, pole and phase at 150 MHz.
     - Row ``vco_vtoi_pole`` (at least 150 MHz) of the ``vco`` bench is met with 2340, 1485 and 3518 MHz. Kvco/f at the band centres is 0.545 to 0.600, 0.380 to 0.399 and 0.614 to 0.714 per volt.
   * - RV-11
     - The output buffer's mode at 1.73 GHz grows at +131 MHz with the tank at rest, and the bench dropped it, yet it can keep the divider counting while the trim waits for the stop.
     - serious
     - The output buffer's self-bias went from 200 kΩ to 1 MΩ, so its input is a plain RC at every frequency, and the ``vco`` bench fails on any growing mode other than the main pair, loads included.
     - Rows ``tank_load_conductance`` (0.145, 0.269 and 0.085 µS at tt, ss and ff, 0.170 and 0.120 µS at the crossings) and ``tank_rest_toggles`` (0) of the ``cml2cmos`` bench (cml2cmos notes). Row ``vco_other_modes`` of the ``vco`` bench is met (least decay rate 108, 443 and 151 MHz), and the load resonances with the core off decay at 7.22, 72.7 and 2.62 MHz (printed, no row).
   * - RV-12
     - At the stop code the tank decays with a time constant of 3.3 ns over its distance from the threshold, without bound near it, the bench tested only one code lower, and a misread stop gives 105 to 148 mVpp.
     - serious
     - The bench decays the tank one code below q_stop from its calibrated oscillation, finds the swing at which the divider stops, and checks that the divider then stays still.
     - Rows ``vco_decay`` (below 10 % within 30 ns, 6.50, 10.5 and 4.00 ns) and ``vco_q_stop_confirm`` of the ``vco`` bench are met. Row ``vco_divider_quiet`` (at least 2 ns) is missed at ss with 0.002 ns (0.24 ns in CI of commit e3eb46c, with the vco bench's longer steps), because the divide-by-2 keeps toggling on the slowly decaying tank (5.94 and 5.15 ns at tt and ff), and stands on the pending list. The bench prints the time from the code drop to the divider's last edge, not the swing. The logic still steps the code down from a running tank without a restart at each code.
   * - RV-13
     - The en-low .ac runs and the −40 °C operating points were not budgeted, so ff and ss at −40 °C could take 19 to 51 minutes, and the loop deck fits 430 ns in 30 minutes against about 370 ns of settling.
     - minor
     - The ``vco`` bench prints its core time and device-timepoints; its configuration entry cuts a run at 30 minutes of wall time, and the bench runs one ngspice process at a time, so that its wall time follows its core time.
     - The ``vco`` bench took 935, 905 and 1092 s of core time against 1200, on a loaded machine and with no .op fallback. The whole loop took 1631, 1855 and 1711 s in ``make lock-C`` then; after the bias preset and the shorter pre-roll it took 1433, 1482 and 1385 s in CI (commit 3024f9f), and 1330, 1394 and 1139 s in CI (commit e3eb46c), where the ``vco`` bench took 628, 627 and 760 s; CI runs the loop whole at every corner. The crossings were not run, so they have no core time.
   * - RV-14
     - The bench printed the sign of d, not the 1.5 margin, the plan's own example broke the rule, and the .ac started at 10 MHz.
     - minor
     - The bench prints the d margin of every band and runs the .ac from 1 kHz.
     - Row ``vco_d_margin`` of the ``vco`` bench is met (2.19, 2.37 and 2.15).
   * - RV-15
     - A replica sink with twice the fins on the same mirror doubles the current instead of keeping it.
     - minor
     - The trim replica's sink is 12 fins on the tail-reference mirror, and its two 24-fin diodes run at the inner loads' density at half their current.
     - Row ``vco_headroom`` of the ``vco`` bench, which includes that sink, is met (83.5, 48.8 and 103 mV).
   * - RV-16
     - The 0.3 ns en pulse was not the sequencer's pulse, the bench ran with fast high while the prototypes ran with fast low, and the V-to-I phase figures of the plan did not fit a single pole.
     - minor
     - Restarts use the sequencer's 4 ns pulse. The bench keeps fast high, as the logic does through calibration, and the V-to-I is measured by .ac in the bench.
     - Rows ``vco_restart_running`` and ``vco_restart_rest`` (4 ns en pulse, 2.50, 4.00 and 1.00 ns) and ``vco_vtoi_pole`` (2340, 1485 and 3518 MHz) of the ``vco`` bench are met.

Review of the landing "Logic, model and corners"
------------------------------------------------

The landing in which every corner locked on transistors was read as a
designer would read it, with short runs at tt of the oscillator and its bias
over temperature and supply, of the loop on transistors, the logic and the
model (R4-1 to R4-7 and the minor points below). Figures of the ``vco``
bench come from ``signoff sim signoff/rungyro.toml vco --corner C``, those of
the ``model`` bench from ``signoff sim signoff/rungyro.toml model --corner C``
and those of the loop from ``signoff sim signoff/rungyro.toml loop --corner
C``, each given at tt, ss and ff in that order, on commit 8b71b74 in
CI (section "CI" of the datasheet) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - f at fixed codes rose 31.6 % from −40 to 125 °C (band 9, tt), because the bias core's current is nearly PTAT and the VCO's mirror chain added 1.47 times, while the weak-inversion pair needs its tail to rise only about 1.37 times.
     - serious
     - ib_vco follows a curved law (a copy of the bias core less the output of a weak-inversion squarer), the VCO's mirror chain runs on a local rail that tracks its diodes, and a degenerated first mirror (Rb0) adds the rest of the rise behind the control input (VCO notes, Temperature law; bias notes).
     - Row ``vco_temp_drift`` (f at the 25 °C codes of the five used bands at −40 and 125 °C): 1.23, 1.75 and 2.91 %, missed at ff in band 1 at 125 °C and pending with four attempts (best 2.28 %). The 5 GHz band at tt reads 5.006, 5.007 and 4.956 GHz at −40, 25 and 125 °C. The model rows across temperature: every ratio holds calibrated hot and run cold at every corner, and calibrated cold and run hot at tt and ff; at ss N = 24 is lost (model_cold_cal_hot_lost, pending).
   * - R4-2
     - Kvco/f fell 2.6 times over temperature, and the pump's current was flat, so the loop gain spread 2.6 times and the bandwidth 3.9 : 1 over the corners.
     - serious
     - The control enters behind the V-to-I's degeneration on the current that carries little of the temperature law, and ib_cp is a copy of ib_vco, so Icp rises where Kvco/f falls (bias notes, VCO notes).
     - Rows ``vco_kvco_temp`` (1.26, 1.20 and 1.42, ff pending with four attempts, best 1.404) and ``model_loop_gain_temp`` (Icp × Kvco over temperature at held codes, 1.13, 1.09 and 1.21 against at most 1.5) are met. The bandwidth spreads 2.80, 1.79 and 3.11 times within each corner's R, C and temperature cases, and 4.4 : 1 over all three (5.25 to 23.1 MHz). The pump rows that hold Icp·res_scale to a flat 10 µA (``cp_icp_r``, ``cp_icp_r_temp_ends``, ``cp_icp15_r``) encode the old premise and stand on the pending list with that reason.
   * - R4-3
     - Supply pushing was 16.9 GHz/V from settled operating points, 5.5 times Kvco, and the vco bench read 11.9 GHz/V from a 1.5 ns hold shorter than ib_vco's settling.
     - serious
     - Pushing is read from runs at vdd ± 17.5 mV, each from its own operating point, with the whole IP's supply moving and split into the parts through ib_vco and through the VCO. The bias core sits on its own rail (vbr) and the VCO's chain on a local rail (vch), so neither copies the supply into the tail.
     - Row ``vco_pushing`` (pushing over Kvco at each used band's centre): 0.60, 0.93 and 0.74, met. In the 5 GHz band at tt, 2.94 GHz/V, of which 0.28 through ib_vco and 2.66 through the VCO. From that pushing the loop analysis (``python -m model.loop --pushing``) gives the supply the IP tolerates: 3.2 mV of ripple at 250 MHz for −32 dBc and 11.7 nV/√Hz of noise for 1 ps rms, at the worst corner (datasheet, Supply).
   * - R4-4
     - The loop filter held 16.8 pF of the IP's 18.2 pF, and the datasheet gave no area.
     - serious
     - C1 (3.85 pF) and C2 (0.15 pF) float between the two sides, with 0.1 pF of common mode a side, 4.2 pF in all, and R1 is 11.5 kΩ. The pump's common-mode correction conducts only while UP and DN overlap. ``make area`` writes the datasheet's area table from the netlists.
     - ``make area`` (doc/area.rst, in the datasheet). The floating filter of 4.2 pF met every loop and model row on the earlier oscillator. When Kvco/f rose with the new oscillator (0.8 to 1.4 per volt) the loop grew too wide at 4.2 pF, so the filter is now R1 = 4.8 kΩ and C1 = 8.5 pF, 8.85 pF in all, half the 16.8 pF of the review. Three attempts at 4.2 pF are recorded (pump notes); the size stands on the pending list (filter-size).
   * - R4-5
     - A deck that includes the model stops at once on a fresh clone, because the fitted parameters come only from the model bench, which needs the kit.
     - serious
     - Left to the integration work that follows (the converter team's user deck and the fitted parameters as committed generated files).
     - Not built in this landing; it stands on the pending list (model-user-deck).
   * - R4-6
     - The model's overshoot after the phase step moves about 2 ps per 1e-4 of frequency offset, while the transistors' control drifts 46 to 222 ppm over the settling.
     - serious
     - The pre-roll runs until f is steady within 2e-5 from one look to the next and the control's common mode within 0.05 mV, and the model carries the control's common mode as a node of its own (lone-pulse charge, the pump's pull-back in the reset overlap and the filter's common-mode capacitance, each measured on the real blocks), added to the VCO's control through the oscillator's measured common-mode slope; the twin's band slope is set to the loop deck's Kvco at the preset control.
     - Rows ``model_peak_error`` (7.6, 5.9 and 5.2 %) and ``model_settling`` (0.0, 7.2 and 2.0 %) of the ``loop`` bench are met (loop notes, Model against transistors). The model bench's own fit of Kvco reads 14 % (tt) and 27 % (ss) below the loop deck's; the phase margin and bandwidth rows rest on that fit.
   * - R4-7
     - The fine range held no supply move after calibration: a 35 mV move shifted f about 9 % against ±6.9 % of fine range (band 8, tt).
     - serious
     - A fine-range budget in the VCO notes (calibration offset, temperature span and a 35 mV supply move, with 1 % left), and the vco bench prints each term for every used band.
     - Row ``vco_fine_range_margin`` (the least margin over the used bands, both sides): 4.74, 1.55 and 2.71 %, met; every term of the budget is printed for each band (vco bench notes).
   * - R4-m1
     - The lock, test and sign-off targets did not build the model's oscillator library and the logic's d_cosim library, and a stale library was used without warning.
     - minor
     - Both are file targets of the Makefile that those targets depend on, and the model's decks refuse a missing or stale library, naming the make target.
     - Tests of rungyro/libraries.py; the README's main job on a fresh clone with an empty HOME (see the README, Getting started).
   * - R4-m2
     - Five one-line changes passed the tests: the control common-mode window's min and max swapped, the overlap window on the wrong ends, the spur's Hann window removed, a pump-mismatch seed run untested, and a model comparison hiding an off-by-one in a tolerance of a whole period.
     - minor
     - A test for each, with a known answer tight enough to catch the change.
     - tests/test_vco_bench.py (the common-mode window in order), tests/test_vco_figures.py (the overlap window), tests/test_measure.py (the spur, a carrier 1e-4 off its bin with sidebands at −60 dBc within 0.5 dB), tests/test_cp_mismatch.py (one seed's figures) and tests/test_model_compare.py (settling on exact reference edges within half a period), in the pytest run of CI.
   * - R4-m3
     - The top level's en, hold, fast, pd and code nets carried no wire load, and the loop deck stepped icode from a source with no resistance.
     - minor
     - 1 fF × wire_scale on each of those nets of the top level, and the code bits are driven through 200 Ω.
     - The loop bench at every corner in CI.
   * - R4-m4
     - A counter bench whose cases never divide passed its pulse-width row on its initial value.
     - minor
     - The pulse-width measure starts from zero, so a bench that never divides reads 0.
     - Row ``counter_pulse`` of the ``counter`` bench.
   * - R4-m5
     - The reference spur depended on the window (−85.3, −79.0 and −76.7 dBc over the last 4, 8 and 11 cycles), and the lock plots came from icode 10 runs while the README's figures came from icode 8.
     - minor
     - The loop bench runs until 16 cycles are locked and reads the spur over those 16, and the lock plots are those of the CI runs.
     - Row ``reference_spur`` (−57.1, −57.0 and −53.9 dBc over 16 locked cycles); doc/plots/lock_C.png from the CI run of commit 8b71b74.
   * - R4-m6
     - A RATIO write starts a calibration, and the datasheet did not say that lock falls meanwhile.
     - minor
     - The register map says that a calibration stops clk_out and drops lock, and that the converter waits for lock after a RATIO write.
     - Register map, section "Starting a calibration".
   * - R4-m7
     - On a loaded machine the loop bench took 1,915 to 2,100 core-seconds a corner, and the first pre-roll missed by −6.8e-4 every time.
     - minor
     - The control is corrected up front from a pump deck and an oscillator deck, so the loop deck runs once.
     - The loop bench's core time (1324, 1450 and 1362 core-seconds at tt, ss and ff in CI, one loop deck run a corner).
