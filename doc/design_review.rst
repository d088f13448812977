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
     - The ``logic`` bench (``signoff sim signoff/rungyro.toml logic``) runs three tie cases: the target midway between bands 8 and 9, bands at 0.988 and 1.051 of the target (band 8 must win) and at 0.951 and 1.012 (band 9 must win). It reports 0 failures (logic notes, section "Testbench"). The fine range left for drift is row ``vco_drift_room`` of the ``vco`` bench, at least 2 % after half a band step and the 1.6 % count in every band; run pending on the second VCO.
   * - DR-2
     - The band was chosen at q = 31, where gm compression lowers f, so the trimmed tank sits one or two bands low and outside the fine range.
     - serious
     - Coarse search at q = 31, trim, fine choice at the final q, re-trim if the band moved; model f(band, q, control).
     - ``vco`` bench prints f and amplitude at q = 31 and at the calibrated q. Model lock from reset: part not built yet.
   * - DR-3
     - Linear band currents give steps from 11 % to 2.6 %, leaving a gap between bands 0 and 1 inside 3.9 to 6.2 GHz at ff.
     - serious
     - Thermometer legs sized for a geometric tail current.
     - ``vco`` bench prints every adjacent overlap and step at every corner.
   * - DR-4
     - res_scale 0.85 alone moves f by +17.6 % against an 18.2 % coverage margin; band 0 bottoms out near 4.2 GHz at ff.
     - serious
     - Coverage at tt from 3.05 GHz or below to 7.8 GHz or above.
     - ``vco`` bench at ss and ff; ``make dr4`` runs it at tt with res_scale alone at 0.85 and 1.15 (figures in the datasheet). Coverage is not met yet.
   * - DR-5
     - At ss and 0.665 V no common mode serves an NMOS and a PMOS input with tails; one V-to-I side drops out and Kvco halves.
     - serious
     - One polarity per input: NMOS degenerated V-to-I without a tail at a control CM of 0.45 V, tank CM near 0.42 V with the PMOS pair AC-coupled.
     - ``vco`` bench (least tail margin, Kvco at the ends) at ss, tt and ff; cp bench over 0.39 to 0.51 V at each corner.
   * - DR-6
     - An Icp table holding Icp·Kvco flat makes loop gain go as 1/N; at N = 16 the bandwidth reaches 24 to 27 MHz and the margin 44.8°.
     - serious
     - One Icp for every band, the table trimming Icp·Kvco/N flat; fc about 6.5 MHz.
     - loop.py at N = 16 with passives at both ends: part not built yet.
   * - DR-7
     - At the trimmed amplitude a pair of 8-fin devices gives 50 ± 9.5 % duty for the worst of 30 seeds.
     - serious
     - AC-coupled resistive-feedback self-biased inverters.
     - Buffer bench over 30 seeds: part not built yet. The cml2cmos bench prints the duty cycle without mismatch.
   * - DR-8
     - The band search probes band 12 at ff (6.9 to 7.7 GHz), above the dividers' rating, so the search runs away to band 15.
     - serious
     - Dividers rated to the VCO's top at each corner; a low count reads as over-range.
     - Rows ``div2_top`` (16 GHz at tt, ss, ff and both crossings, against 9.9 GHz), ``counter_top`` and ``converter_top`` (8 GHz, against 4.95 GHz) of the ``div2``, ``counter`` and ``cml2cmos`` benches (their notes, section "Results"). The logic bench's over-range case (bands 10 % fast, dividers dropping edges above 6.4 GHz at N = 24) passes. ``make divider-chain`` drives the chain from the VCO at band 15, q = 31 and the top of the control, and a count error now fails it; run pending on the second VCO.
   * - DR-9
     - The transistor lock run started from the VCO's DC point; the first reference edge set UP with no fb edge and the run ended before lock.
     - serious
     - Hold on and the reference held until the VCO and dividers run; a first pass for the fb edge times; the first reference edge 100 ps from an fb edge releases hold.
     - ``loop`` bench prints the first fb edge time, the offset of the first reference edge from it and the UP widths of cycles 1 to 8. The fb edge is taken from the same run, paused at 40 ns, rather than from a separate first pass.
   * - DR-10
     - A re-check probe was longer than its step's budget, and the restart wait (24 ns) shorter than the 30 ns start-up.
     - serious
     - 12-cycle wait after every code change or restart; watchdogs from the probe arithmetic plus 25 %.
     - Every probe waits 12 cycles, and a monitor of the ``logic`` bench checks in every case that each probe counts a tank that has been steady since its window opened. The restart cases (during the trim and while locked) pass. A restart holds en low for one reference cycle (4 ns), and rows ``vco_restart_running`` and ``vco_restart_rest`` of the ``vco`` bench restart the real tank with that pulse. Those rows and the model's lock time at ss (row lock_time, ``signoff sim signoff/rungyro.toml model --corner ss``): run pending on the second VCO.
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
     - Still open and listed.
   * - R2-3
     - With the VCO stopped, the AC-coupled cml2cmos after the ÷2 sits at its trip point, and device noise amplified by three inverters can clock the counter, so the trim reads a dead oscillator as running.
     - serious
     - Hysteresis or a deliberate offset of several times the input noise in that instance, tested with injected noise at the worst mismatch seed.
     - The converter behind the divide-by-2 is now its own cell (cml2cmos_fb), DC-coupled with a set offset of 32 to 50 mV, and the divide-by-2 preamplifier rests latched with the tank stopped. Rows ``div2_stopped_clock`` and ``div2_stopped_converter`` (0 toggles and 0 edges in 5 ns with zero input), ``converter_rest_margin`` (offset over the .noise input noise, 145 to 199 against 8) and ``tank_rest_toggles`` (0) are met at tt, ss, ff and both crossings (cml2cmos and div2 notes). The noise-injection run at the worst mismatch seed was not made. In its place a 30-seed sweep outside the sign-off, not a row, gave a smallest offset of 18.3 mV (ss, −40 °C), at least 80 times the input noise. Row ``vco_divider_quiet`` of the ``vco`` bench checks that the divider stays still once the real tank has decayed; run pending.
   * - R2-4
     - After a band move the step 5 re-trim needs 8 probes of 20 cycles plus the restart (0.69 µs) against a 0.40 µs budget and a 0.50 µs watchdog, so a healthy loop ends in cal_fail.
     - serious
     - The step 5 budget is (TRIM_MARGIN + 5) probes of 20 reference cycles plus a 12-cycle restart, and its watchdog that plus 25 %; the model runs all five ratios.
     - The ``logic`` bench re-trims after a band move at margin 7 for every ratio (275 cycles against a 315-cycle watchdog) and at margin 3 with q_stop one and two codes lower in the new band (195 and 215 cycles against 215), with 0 failures. The two-code case at margin 3 lands exactly on its watchdog (logic notes, section "Open points"). The planted fault tests/faults/logic_retrim_watchdog.patch fixes the watchdog at the margin-3 figure, and the bench then reports 25 failures (``[[fault]]`` entry of the configuration, fails spec:logic_bench). The model's lock from reset with the logic at N = 16, 20 and 24: run pending on the second VCO.
