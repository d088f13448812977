# Transistor loop

The loop bench (benches/loop_bench.py) runs the whole PLL on transistors, every block with the real bias, at N = 20 and 5.0 GHz, through a −100 ps reference phase step in lock. It then runs the same step in the behavioural model and compares the two. This note gives what the runs showed and the failures we met getting there.

## How a run goes

1. Band and trim come from the vco bench's own search on the corner's deck (`vco_bench.loop_preset`, real bias block, small signal for q_stop, one or two transients for f(v) at the calibrated trim).
2. A first guess at the control (vcp − vcn) for 5.0 GHz is read off a parabola through the three f(v) points, corrected for the loop deck's longer time step (trapezoidal integration slows an oscillator by (ωh)²/12, about 1.3e-3 at 4 ps against 0.45e-3 at the vco bench's 2.4 ps).
3. Two short decks correct that guess before the loop runs (section "Preset at the loop deck's common mode"). The pump deck holds the bias, pump, filter and detector on the loop deck's timeline, with the filter preset as in the loop deck, ref and fb from one clock from 23.5 ns and the pump code rising at 40 ns. Over 44 to 48 ns it gives the control's common mode and how far vcp − vcn has moved off its preset. The oscillator deck holds the bias, the VCO, the divide-by-2 with its converter and the output buffer, en at 20 ns as in the loop deck, and the control held by sources at that common mode. It reads f over 44 to 48 ns, then steps the control and reads f a look later, by secants, until f is within 5e-5 of 5 GHz (five points at most). The preset is the control found there less the pump deck's move.
4. The loop deck powers up from zero with the filter preset by `.ic`, hold low, fast high and the pump at icode 0. Every code bit and control level comes through 200 Ω. en rises at 20 ns. Until the step, the bench's reference generator follows fb (a B source reads `xtop.fb`), so the phase detector sees both edges together and sends reset pulses only.
5. At the first look (40 ns), once fb has made three edges after en, the pump code rises to its reset value (icode 8). The detector's power-up state has been cleared by then, so the pump and its CMFB work in lock through the rest of the pre-roll. The run stops every 4 ns until two looks at f agree within 1e-4.
6. If that frequency is more than 2e-4 from 5.0 GHz, the deck starts again at a corrected control (along the oscillator deck's slope for the second run, the secant of the last two runs after that).
7. Otherwise a clock takes the reference over a quarter period before the next fb edge, while both are low, and its first edge comes 100 ps after that fb edge. The next fb edge is predicted from the last two fb periods. That edge is the step, and the trace is timed from it. The run goes on two reference cycles at a time until the phase error has settled (it stays within 20 ps of its final value and drifts by less than 1 ps in 8 cycles, and the last 8 errors spread by less than 1 ps, as the model comparison needs) and 16 cycles count as locked. The spur and the power are read over those last 16 cycles. A run that has fewer than 16 locked cycles 800 ns after the step prints no spur and fails.

fast stays high for the whole run. Its fall belongs to acquisition, not to a phase step in lock, and the ib_vco kick it gives (a 0.046 to 0.091 % step, bias notes) decays with the filter's 230 to 306 ns, longer than the step's settling. In earlier runs fast fell with the first reference edge, and the control moved by 126 to 178 ppm of frequency over the settling.

The bench prints the transistor figures as soon as that run ends, then runs the model's step and prints the comparison. The model's twin (model/twin.py) measures the band at the same trim, the pump, the PFD, the dividers and the filter at the corner, presets its control from its own f(v) for the frequency that the transistors' pre-roll reached, and runs the same sequence: the reference follows fb, the pump comes on after three fb edges, and a clock takes over with its first edge 100 ps after an fb edge. With `--split` or `--split-at C` the bench runs the specification's split instead (ten reference cycles on transistors started 15 ps from lock, and the model's whole step); no configured bench uses it now.

## Results

Every figure is from a schematic simulation in ngspice, command `make lock-C`, that is `signoff sim signoff/rungyro.toml loop_full --corner C --out build/signoff/loop_full_C`, on commit bd811e6 (the bench and model as they stand), with the VCO of eccee68, icode 10 out of reset and fast high. CI's `loop` bench runs the same command. Core time is the ngspice child CPU time that the bench prints (cpu_seconds).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, trim | 8, 25 | 10, 29 | 4, 26 |  |
| control before the step (mV) | -0.84 | 93.35 | 40.26 |  |
| control runs to land within 2e-4 | 2 | 2 | 2 |  |
| pre-roll (ns) | 48 | 48 | 52 |  |
| first error (ps) | -100.3 | -100.1 | -100.0 |  |
| overshoot (ps) | 7.4 | 5.6 | 13.9 |  |
| settling time (ns) | 160 | 188 | 180 |  |
| final error (ps) | 3.7 | 3.2 | 3.5 |  |
| locked_cycles | 10 | 11 | 11 | ≥ 8 |
| count errors, first ten cycles | 0 | 0 | 0 | 0 |
| correction_sign, control move (mV) | 1, -2.46 | 1, -3.98 | 1, -1.61 | 1 |
| spur_dbc at clk_out | -79.0 | -68.5 | -75.3 | ≤ −32 |
| power_mw | 2.08 | 2.36 | 2.04 | ≤ 13 at tt |
| acquired_ppm | 46 | -222 | 199 |  |
| model overshoot (ps) | 10.8 | 8.6 | 13.0 |  |
| model settling (ns) | 176 | 200 | 156 |  |
| compared overshoot, settling (ps, ns) | 7.4, 156 | 5.6, 176 | 13.9, 176 |  |
| peak_error_pct | 47.3 | 54.1 | 6.8 | ≤ 20 |
| settle_error_pct | 12.8 | 13.6 | 11.4 | ≤ 20 |
| model Icp, pulses and DC (µA) | 9.93, 12.53 | 8.43, 10.80 | 10.92, 13.88 |  |
| Kvco: loop deck, model (GHz/V) | 2.93, 2.84 | 2.15, 2.13 | 3.35, 3.44 |  |
| device-timepoints | 2.84e+07 | 3.21e+07 | 3.15e+07 |  |
| core time: preset, transistors, model (s) | 99, 796, 119 | 60, 855, 113 | 91, 880, 108 |  |
| whole bench core time (s) | 1015 | 1029 | 1080 | 1800 |

The loop locks at every corner with the same shape: the error crosses zero after about 40 ns (60 ns at ss), overshoots by 5.6 to 13.9 ps and decays with the filter's R1·C1 tail (about 120 ns). The settling rule waits for that tail, since a drift below 1 ps in 8 cycles needs the error within about 4 ps of its final value. In lock the error sits 3 ps late at every corner, in the model too. The plots are doc/plots/lock_tt.png, lock_ss.png and lock_ff.png, from the runs above, with the model's trace over the transistors'.

acquired_ppm is the control's move from the cycle before the step to the last 16 cycles, as frequency. With fast held high it is +46 ppm at tt, −222 ppm at ss and +199 ppm at ff, against +178, −126 and +161 ppm in CI's runs, where fast fell at the step. So the transistors' step still carries a small frequency move, whose source we have not isolated. In the pre-roll the reference follows fb and nothing holds the phase, so the control drifts with the filter's own leakage (about 2.5 mV/µs at ss), and the control's common mode is still settling under the pump's CMFB.

## Time budget

Each corner's run must stay within 30 core-minutes. The work is fixed by the run (2.8e7 to 3.2e7 device-timepoints), but the cost of a device-timepoint is not: the same runs took 25 to 28 µs a device-timepoint with the machine half loaded and 44 to 46 µs with more simulations sharing it. The whole runs above took 1015 to 1080 s. At 46 µs the ss run would take about 1760 s, just within the 1800. Most of the time is the run after the step (204 to 236 ns at 4 ps steps) and the two pre-rolls.

Every corner used to need two control runs, because the vco bench's f(v) misses the loop deck by −4.6e-4 at tt, −3.4e-3 at ss and +1.7e-3 at ff. It holds the control common mode at 0.45 V behind 15 kΩ with the pump off, while the loop deck's pump holds 0.643 vdd through its CMFB (0.428 V at ss, where +90 mV of differential control puts the V-to-I's vcn side near its threshold). The two preset decks now correct that before the loop runs (next section). The pre-roll used to take 68 to 88 ns at tt and ss, most of it ib_vco settling from power-up (50 to 70 ns, bias notes). The bench now starts the bias block at its own operating point (an .op of the bias alone at the corner, fast high), with the supply rising in 0.2 ns, and the pre-roll is steady by 48 to 52 ns. This also ends the power-up kick that took 3.8 mV off the preset control at ss. The bench then ran 4 cycles after settling instead of 8, which left 10 or 11 locked cycles against the 8 that lock_corners needs; it now runs on until 16 cycles are locked, the spur's window. A supply step at t = 0 stopped the ff deck on a time step too small at en, and the 0.2 ns ramp runs clean at every corner.

The `loop` bench runs the whole loop at every corner, without the split. The three corners together took 52 core-minutes above, against 60 in CI's last run (tt and ff whole, the split at ss).

### In CI, at icode 8

After these runs the pump's reset code went back to 8 (the model's notes, section "Results"). CI's `loop` bench on commit 3024f9f (`bash .ci/run` on a fresh clone, every core of the machine busy) gave the following.

| Figure | tt | ss | ff |
|---|---|---|---|
| first error, overshoot (ps) | −100.2, 8.8 | −100.2, 6.5 | −100.4, 16.4 |
| settling time (ns) | 204 | 232 | 208 |
| model overshoot (ps), settling (ns) | 11.8, 204 | 9.9, 236 | 14.5, 180 |
| peak_error_pct, settle_error_pct | 34.2, 2.0 | 52.6, 5.4 | 11.7, 11.8 |
| locked_cycles, count errors, correction sign | 11, 0, 1 | 10, 0, 1 | 10, 0, 1 |
| spur_dbc, power_mw | −74.5, 2.07 | −73.6, 2.36 | −76.7, 2.03 |
| acquired_ppm | +96 | −206 | +183 |
| core time: preset, transistors, model, whole (s) | 112, 1128, 145, 1433 | 79, 1250, 153, 1482 | 83, 1211, 139, 1385 |

### With the preset decks and 16 locked cycles

Command `signoff sim signoff/rungyro.toml loop --corner tt -j 1 --out build/signoff/loop_tt`, on commit d80c4c8, on a machine shared with other engineers' runs. Core time is what the bench prints (cpu_seconds); the whole command took 736 core-seconds and 735 s of wall time. The last landing's figures are CI's on commit e3eb46c (README).

| Figure | this run | last landing |
|---|---|---|
| band, trim | 8, 25 | 8, 25 |
| control runs to land within 2e-4, first run off 5 GHz | 1, −1.4e-5 | 2 |
| first error, overshoot (ps) | −100.1, 9.5 | |
| settling time (ns), run after the step (ns) | 204, 276 | |
| locked_cycles | 17 | 11 |
| spur_dbc (over the last 16 cycles) | −76.2 | −78.0 (over 11) |
| power_mw | 2.07 | 2.07 |
| acquired_ppm | +125 | |
| peak_error_pct, settle_error_pct | 28.8, 2.0 | 34.0, 4.1 |
| core time: preset (vco bench and decks), transistors, model, whole (s) | 104 (41 and 63), 527, 95, 725 | 1330 whole |

An earlier run of the same bench on commit f1a7ed0, with the first version of the decks, gave 16 locked cycles, −77.8 dBc, 2.07 mW, 27.3 and 1.96 % in 768 core-seconds. The whole bench has room within its 30 core-minutes at tt. Core time on this machine moves with its load, so the two runs compare with each other better than with CI's.

## Preset at the loop deck's common mode

The first pre-roll missed 5.0 GHz by −6.8e-4 at tt on every run. We took it apart in scratch decks at tt, band 8 and trim 25, with the control at the vco bench's guess of −2.00 mV (design runs on the circuits of commit b91dfaf, not sign-off runs).

| Deck, control held at −2.00 mV | Common mode (mV) | f against 5 GHz |
|---|---|---|
| loop deck, first pre-roll (f over 44 to 48 ns) | 448.69, read from the run | −6.76e-4 |
| oscillator alone with its loads, en at 20 ns, control from sources | 450.1 | −4.85e-4 |
| the same | 450.0 | −4.99e-4 |
| the same | 448.7 | −6.74e-4 |

Two things add up. The oscillator with the loop deck's timing runs 5e-4 below the vco bench's f(v) at the same 0.45 V common mode, and f moves by 1.35e-4 a mV of common mode. The common mode itself holds its preset only until the pump comes on: it sits at 450.2 mV through the first 40 ns, and from then on each reset pulse takes about 1 mV off it, which creeps back between pulses. At the loop deck's own common mode the oscillator alone matches the loop deck within 3e-6. The pump alone, with the detector clocked as in the pre-roll, gives that common mode within 0.25 mV (448.94 mV over the same window).

At ss (band 10, trim 29, guess +85.6 mV) a third effect shows. The loop deck's start from uic pulls vcp − vcn off its preset: 85.0 mV over the first 4 ns against 93.24 mV preset, recovering to 92.4 mV by 44 to 48 ns, a net −0.82 mV. The pump deck sees the same move, so it is run on the loop deck's timeline and its move is taken off the preset. The f(v) of the oscillator also flattens there, and a single 2 mV secant from the guess left the deck itself 1.1e-4 low, so the oscillator deck searches by secants.

| Corner | guess off 5 GHz at the loop's common mode | deck points | first pre-roll off 5 GHz |
|---|---|---|---|
| tt, common mode only, one secant | −6.4e-4 | 2 | −4.1e-5 (sign-off run, commit f1a7ed0) |
| tt, with the move and the secant search | −6.7e-4 | 3 | −1.4e-5 (sign-off run, commit d80c4c8) |
| ss, common mode only, one secant | −3.42e-3 | 2 | −4.43e-4 |
| ss, with the move and the secant search | −3.64e-3 | 4 | −1.16e-4 |
| ff, common mode only, one secant | +1.18e-3 | 2 | +3.7e-5 |
| ff, with the move and the secant search | +1.21e-3 | 3 | +2.6e-6 |

The ss and ff rows are design runs with the code of commit d80c4c8 (and of f1a7ed0 for the earlier versions), each the preset and the first pre-roll only. The decks cost about one pre-roll of the loop deck: the pump deck 21 to 22 s on its 48 ns timeline, the oscillator deck 42 to 47 s, against 66 to 76 s for a pre-roll. So the first pre-roll now lands at every corner, but the saving in core time is small; what the decks buy is a landing within about 1e-4 instead of 2e-4.

## Model against transistors

This section covers the filter and pump before the floating filter's cut, with the model as it then stood. The current comparison is in section "With the floating filter and the new pump".

settle_error_pct is met at every corner (12.8, 13.6 and 11.4 %) and peak_error_pct at ff (6.8 %). At tt and ss the model overshoots more than the transistors (10.8 against 7.4 ps, 8.6 against 5.6 ps), 47 and 54 %. The two steps follow each other within about 2 ps up to the zero crossing at every corner, and the transistors then slow their correction sooner at tt and ss.

| Run (commit) | What changed | peak_error_pct tt, ss, ff | settle_error_pct tt, ss, ff |
|---|---|---|---|
| CI before this work (84a7c70, icode 8) | | 184, none, 263 | 36, none, 23 |
| 1 (c4c256d, 3932373) | a clean step: a first reference edge clears the detector, the pump comes on 1 ns later, the step counts from the next edge and fast stays high; the model preset from its own f(v) to the transistors' pre-roll frequency; Icp from short pulses through the real PFD | 45, 46, no figure | 51, 57, no figure |
| 2 (40ee0f9, d9f9092) | the reference follows fb through the pre-roll with the pump on; the pump's excess charge on short pulses in the model; the model's fb timed by its VCO crossings | 32, 63, 9.3 | 4.8, 11, 14 |
| 3 (27de260) | the step placed from the last two fb periods (it had been 102 to 107 ps); the control move over the first ten cycles read between the pulses | 34, 65, 2.3 | 4.8, 11, 12 |
| 4 (bd811e6) | the bias block preset and a shorter pre-roll, for cost | 47, 54, 6.8 | 13, 14, 11 |

In run 1 the model's half at ff failed, because the pulse run's .op stopped at the bias block's pdb node at −40 °C. It now starts from the bias operating point with uic, as the pump's DC run does. Runs 1 to 3 took 1077 to 2084 s a corner.

What each run found:

1. The old bench switched the pump on with the first reference edge, after fb had toggled against a flat reference, so the detector's dn side was latched and the first cycle delivered almost nothing (0.17 ps of correction at tt against 9.6 ps in the model). The model itself was started at the transistors' control, which its own f(v) puts 5.7e-4 slow at tt, so it acquired frequency as well. And the pump's DC Icp (12.5 µA at tt, icode 10) overstates what 50 to 150 ps pulses deliver, 9.9 µA per ps of error beyond 50 ps (8.4 at ss, 10.9 at ff).
2. With the pump first switched on 3 ns before the step, its CMFB pulled the control common mode down 1.8 mV at tt, which slowed the VCO and made the step a frequency step as well. Below 50 ps of error the real pump gives more charge per ps than beyond (15 to 17 µA per ps at 5 ps), because a lone up or dn pulse starts with a current overshoot. The fit Q = Icp e (1 + b exp(−|e|/τ)) matches the pulse run within 0.004 fC at tt (Icp 9.9 µA, b = 0.97, τ = 12.8 ps), and the model's pump now carries it. Without it the model overshoots 15.1 ps at tt instead of 11.7 ps.
3. The transistors' step came out 2 to 7 ps larger than the model's, since the fb period was predicted from five periods while the VCO still closed in on its frequency. With both steps at 100 ± 1.3 ps the comparison moved little, so the step size was not the cause.
4. Presetting the bias changed the transistors' overshoot from 8.8 to 7.4 ps at tt and from 6.8 to 5.6 ps at ss with the same loop, and the model's from 11.3 to 8.6 ps at ss when its start moved from −50 to +72 ppm. The overshoot moves by about 2 ps for each 1e-4 of frequency offset at the step, more than the 20 % at tt and ss (1.5 and 1.1 ps).

### Causes of the peak error

So the comparison at 20 % needs the frequency at the step within about 2e-5 in both runs, with no drift. The bench lands within 2e-4, and the model leaves out four slow frequency moves that the transistors have. The design review (R4-6) found the same four. None is fixed yet, and model_peak_error stays pending at tt and ss with the comparison unchanged.

| Cause | Size | What the model does |
|---|---|---|
| The transistors' control keeps drifting after the pre-roll. | 46 to 222 ppm of frequency over the settling (acquired_ppm), against about 1.5 ps (tt) and 1.1 ps (ss) of allowed overshoot error at 2 ps per 1e-4 | starts at the pre-roll's frequency and does not drift |
| The VCO's f depends on the control's common mode as well as on vcp − vcn. | the same f(v) is several parts in 1e4 off at another common mode | reads vcp − vcn only |
| The transistor step runs with fast high. | ib_vco reaches the VCO without its RC filter, so the pump's activity moves f, while in lock fast is low and the filter is in | has no bias block |
| Every pump pulse of either sign takes common-mode charge from the filter. | about 0.47 fC a pulse (push −1.46 fC and pull −0.52 fC at −100 ps) | holds the common mode ideal |

At ss the first cause is enough to explain the difference (+72 ppm at the step, −222 ppm of drift). At tt (+8 ppm at the step, +46 ppm of drift) it explains about a third. The fixes that follow are a pre-roll landed within 2e-5 with fast low as in lock (a third control run, about 50 ns more), f fitted against the control's common mode, and the pump's measured common-mode charge a pulse in the model. Kvco is not a cause: the loop deck's (the secant of its two control runs) and the model's agree within 3 % (2.93 and 2.84 GHz/V at tt, 2.15 and 2.13 at ss, 3.35 and 3.44 at ff).

Scaling the model's parameters by hand at tt against the trace of run 2 (scratch runs, not fitted values) gave an overshoot of 12.9 ps with Kvco × 0.9, 11.1 ps with Icp × 1.26, 10.8 ps with the pump's excess × 1.5 and 11.5 ps with a 30 ps pump delay, against 11.7 ps as fitted and 8.9 ps on transistors.

## With the floating filter and the new pump

The filter's cut to C1 = 3.85 pF and C2 = 0.15 pF floating between the sides with 0.1 pF of common mode a side, and the pump's Cdac, precharge gates and common-mode correction, were first run together in the loop by `signoff sim -j 1 signoff/rungyro.toml loop --corner tt` on main at the filter's merge. Its pump deck stopped on a time step too small at 41.5 ns with 4 ps steps, and the bench retried at finer steps, but signoff takes a run whose output carries that text as void. Its figures showed a step that was no longer a clean phase step: acquired_ppm was −987, the transistors overshot 0.43 ps and the model 21.0 ps, and peak_error_pct and settle_error_pct read 4737 and 138 %.

Two things had changed under the bench. The control's common mode now rests on 0.1 pF a side instead of C1, so each pump pulse moves it, and the pump's correction brings it back over several tens of ns. The VCO's f moves by about 1.35e-4 a mV of common mode at tt, so a pre-roll that ended with the common mode still moving carried a frequency ramp into the step. The bench now runs the pump deck and the pre-roll until the common mode of two looks agrees within 0.05 mV, and the pre-roll lasts at least 60 ns, until the oscillator itself has settled. The pump deck runs at 3 ps steps, where 4 ps stopped at tt, and a time step too small fails the bench instead of being retried. The oscillator deck also reads one more point with the common mode 5 mV higher, and the bench prints that slope as vco_cm_ppm_per_mv.

With that (commit 36c437e, with the model's pump delay read from the pull as in 568ff2d), acquired_ppm was +24, +56 and +7 ppm at tt, ss and ff, and every transistor row was met. The model then met both rows at tt and ff, but not at ss (peak 53.7 %, settle 33 %). The transistors at ss overshot 37.8 ps and settled in 400 ns, the model 17.5 ps and 268 ns. Over the step the transistors' common mode sagged by 7.2 mV at ss (432.9 to 425.6 mV, 148 ns after the step, with the error at +36 ps) and by 1.8 mV at tt, and came back only as the error did. Every lone UP or DN pulse takes common-mode charge (about 0.12 fC for 20 ps), and the correction returns it only in the reset overlap. While the error stays positive after the zero crossing, the sag holds f low, so the loop needs 2 mV more of differential control at ss and overshoots further. The model rested its common mode on C1 and its VCO read vcp − vcn alone, so it had none of this.

The model's twin now carries the common mode on a node of its own (model notes, section "Comparison with the transistors"). The attempts at the two rows, each a comparison with the transistor traces of the 36c437e runs unless it names a sign-off run:

| Attempt | What changed | peak_error_pct tt, ss, ff | settle_error_pct tt, ss, ff |
|---|---|---|---|
| first run on main at the filter's merge | | 4737, none, none | 138, none, none |
| 36c437e sign-off runs | the pre-roll and the pump deck until the common mode is steady; the model's pump delay from the pull | 13.9, 53.7, 9.1 | 4.0, 33, 6.3 |
| 1, design runs of the twin | a common-mode node with a lone-pulse current i + j exp(−t/τ) a sign and the pull-back of a 10 mV step up as one conductance, over the whole cycle; common-mode slope 0.675 GHz/V at tt (the preset decks' scratch runs) and 0.55 GHz/V at ss (read off the transistors' trace) | 39.1, 5.5, no run | 6.0, 6.0, no run |
| 2, design runs | the pull-back as a table of five held levels, still over the whole cycle | 30.7, 17.1, no run | 2.0, 17.0, no run |
| 3, design runs | the pull only in the reset overlap, scaled to the held run's mean | 18.5, 4.5, no run | 2.0, 2.0, no run |
| 3, sign-off runs (commit 6b29b5e) | as 3, with the common-mode slope from the bench's own oscillator deck (141, 114 and 85 ppm/mV) | 19.7, 8.7, 1.9 | 2.0, 6.0, 8.3 |
| 4, design run on the oscillator of 4f712ba, old filter | the new oscillator, nothing else | 27.9, no run, no run | 25.9, no run, no run |
| 5, design run against the same trace | the twin's band slope set to the loop deck's (6.11 against 5.25 GHz/V) | 21.1, no run, no run | 14.8, no run, no run |
| 5, sign-off runs (ce94fe2, 735f3e0) | as 5, with R1 = 4.8 kΩ and C1 = 8.5 pF | 7.6, 5.9, 5.2 | 0.0, 7.2, 2.0 |

In attempt 1 the pull-back was 9.4 µS a side at tt, but the held runs gave 12.8 µS for 1 mV down, 11.1 µS for 3 mV down and 6.4 µS for 10 mV down, so attempt 2 takes the pull as a table. The model then sagged too far, at tt most, because the pull acts right after the lone pulse, on a dip of about q/C (1.2 mV at tt) below the cycle's mean, and the held runs never see that dip. A run with the outputs held through three cycles at each error showed the same charge in every cycle, so the lone-pulse charge carries no memory from one cycle to the next.

### Sign-off runs

Command `signoff sim -j 1 signoff/rungyro.toml loop --corner C --out build/signoff/f1_loop_C`, the three corners at once, on commit 6b29b5e, on a machine shared with other engineers' runs. Core time is what the bench prints (cpu_seconds).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, trim | 8, 25 | 10, 29 | 4, 26 |  |
| control before the step (mV), common mode (mV) | −1.15, 449.7 | 91.89, 432.4 | 40.40, 470.4 |  |
| VCO's common-mode slope (ppm/mV) | 141 | 114 | 85 |  |
| first error, overshoot (ps) | −100.0, 19.5 | −100.3, 38.3 | −100.2, 23.4 |  |
| settling time (ns) | 200 | 416 | 192 |  |
| acquired_ppm | +24 | +72 | +7 |  |
| locked_cycles | 16 | 16 | 16 | ≥ 8 |
| count errors, correction sign, control move (mV) | 0, 1, −2.15 | 0, 1, −2.60 | 0, 1, −2.00 | 0, 1 |
| spur_dbc (over 16 locked cycles) | −59.1 | −62.9 | −62.2 | ≤ −32 |
| power_mw | 2.11 | 2.39 | 2.08 | ≤ 13 at tt |
| model overshoot (ps), settling (ns) | 23.3, 204 | 41.7, 424 | 22.9, 176 |  |
| peak_error_pct, settle_error_pct | 19.7, 2.0 | 8.7, 6.0 | 1.9, 8.3 | ≤ 20, ≤ 20 |
| model Icp (µA), Kvco (GHz/V) | 9.73, 2.84 | 8.28, 2.13 | 10.75, 3.44 |  |
| model common mode: pull at −5 mV (nA), capacitance (fF), ratio | 45.8, 102, 0.249 | 28.3, 117, 0.268 | 59.5, 87, 0.124 |  |
| device-timepoints | 4.10e7 | 6.40e7 | 4.05e7 |  |
| core time: vco bench, preset decks, transistors, model (s) | 47, 135, 681, 173 | 40, 101, 1107, 181 | 57, 133, 664, 167 |  |
| whole bench core time (s) | 1035 | 1430 | 1022 | 1800 |

What is left of a frequency move is +7 to +72 ppm over the settling, against −987 ppm in the first run at the filter's merge and 46 to 222 ppm before the filter's cut. The spur is higher than the −76 to −78 dBc of the old filter, since C2 is now 0.15 pF floating, and still 27 dB inside its limit. The ss run is the longest, because the sag of its common mode holds the error positive for longer (416 ns to settle); it took 24 of its 30 core-minutes.

## With the oscillator of 4f712ba

The oscillator and bias block that hold f over temperature landed with Kvco/f of about 0.8 per volt at ss and 1.4 at ff at 5 GHz, and R1 and C1 went to 4.8 kΩ and 8.5 pF (pump notes, section "Filter"). A design run of the loop bench at tt on the old filter (a copy of commit 2ecce90 with the two new circuits) met every transistor row (16 locked cycles, −59.3 dBc, 2.05 mW, acquired +77 ppm, overshoot 11.8 ps, settling 116 ns) and missed both model rows (27.9 and 25.9 %). The model's fit put the band's slope at 5.25 GHz/V where the loop deck read 6.11, so the twin now takes the loop deck's slope (model notes). Rerun against the same transistor trace, the twin then gave 21.1 and 14.8 %.

Command `signoff sim -j 1 signoff/rungyro.toml loop --corner C --out build/signoff/g2_loop_C` with the new filter and the matched slope, ss on commit ce94fe2 and tt and ff on 735f3e0 (notes only added), the three side by side on a shared machine.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, trim | 6, 23 | 9, 27 | 4, 24 |  |
| control before the step (mV), common mode (mV) | −0.02, 450.2 | 19.78, 433.0 | 0.48, 471.3 |  |
| control runs, VCO's common-mode slope (ppm/mV) | 1, 103 | 1, 113 | 2, 136 |  |
| Kvco: loop deck, model's own fit (GHz/V) | 6.11, 5.25 | 5.33, 3.87 | 7.38, 7.13 |  |
| first error, overshoot (ps) | −100.2, 21.6 | −100.3, 27.5 | −100.1, 27.2 |  |
| settling time (ns) | 228 | 348 | 204 |  |
| acquired_ppm | +17 | +39 | −10 |  |
| locked_cycles | 17 | 17 | 17 | ≥ 8 |
| count errors, correction sign, control move (mV) | 0, 1, −0.99 | 0, 1, −0.91 | 0, 1, −0.86 | 0, 1 |
| spur_dbc | −57.1 | −57.0 | −53.9 | ≤ −32 |
| power_mw | 2.05 | 2.29 | 1.97 | ≤ 13 at tt |
| model overshoot (ps), settling (ns) | 23.2, 224 | 29.1, 356 | 25.8, 200 |  |
| peak_error_pct, settle_error_pct | 7.6, 0.0 | 5.9, 7.2 | 5.2, 2.0 | ≤ 20, ≤ 20 |
| device-timepoints | 4.72e7 | 6.12e7 | 4.35e7 |  |
| core time: vco bench, preset decks, transistors, model (s) | 57, 154, 800, 173 | 41, 141, 1147, 182 | 131, 109, 894, 228 |  |
| whole bench core time (s) | 1183 | 1512 | 1362 | 1800 |

Every row of the loop bench is met at the three corners. The fit's own slope is 14 % low at tt and 27 % low at ss against the loop deck, and 3 % low at ff. The model bench's loop analysis takes the fit's slope, so its margins and bandwidths at tt and ss rest on a Kvco that the loop deck reads higher (model notes). The ss run took 25 of its 30 core-minutes.

## Divider chain (DR-8)

Command: `signoff sim signoff/rungyro.toml divchain --corner C --out build/signoff/divchain_C` (`make divider-chain` runs the three). The VCO runs band 15 at its calibrated trim, q_stop + 10 with q_stop from the vco bench's small-signal run of that band, and +120 mV of control, with the divide-by-2, the feedback converter and the counter at M = 8. On this VCO f falls as q rises, so the calibrated trim of band 15 is the highest frequency the loop asks for; the trim search passes through higher frequencies just above q_stop, but there a divider that drops edges only makes the stop read early, which leaves more margin.

| Corner | q_stop, trim | VCO (GHz) | fb periods counted | count error | core time (s) |
|---|---|---|---|---|---|
| tt | 17, 27 | 8.19 | 10 | 0 | 323 |
| ss | 21, 31 | 6.82 | 8 | 0 | 318 |
| ff | 16, 26 | 10.71 | 14 | 0 | 339 |

An earlier run at q = 31, the slowest trim of a band, gave 7.02, 6.82 and 8.57 GHz with no count error.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| The loop bench took its control guess from Kvco/f = 0.58 instead of the measured f(v). | The second-cut vco bench returns f(v) under the key `fv`, and the bench fell back silently when `f_of_v` was missing. | The key is read, and a missing f(v) now fails the bench. |
| A 24-minute run at tt printed nothing. | The model's adapter still imported the first vco bench and raised AttributeError after the transistor run, and only some errors were caught. | The transistor figures are printed before the model runs, and any failure of the model's half is reported after them (the bench still fails). |
| Two runs lost their figures on `No module named 'matplotlib'`. | They were started without CI's PATH (build/venv/bin first), and the plot came before the figures. | The plot is drawn last. Runs are started as CI starts them. |
| The preset at ff stopped on "timestep too small" at xbias.pdb. | The vco bench started its transients from 0 V with uic. | Fixed in the vco bench (transients from the en-low operating point by .ic). |
| The model's step failed with "no measured band to fit the start-up". | The new VCO starts within a few cycles of en, so the start fit found no clean growth. | Fixed in the model (growth fitted after the burst as en rises). |
| At ss five control runs did not land within 2e-4. | We stopped a missed pre-roll early and extrapolated its final frequency (Aitken, three looks). At ss the approach has more than one time constant, the extrapolations were off by up to 5e-3 and the secant slopes misled the search. | Taken out again. Every pre-roll runs until it is steady. |
| The model's step at ss swung to −135 ps. | The bench gave the model the preset control, and C1 loses 3.4 mV to the power-up kick at ss. | The model starts at the frequency of the transistors' pre-roll, from its own f(v), and the bias preset ends the kick. |
| The transistors corrected 0.17 ps in the first cycle after the step, where the model corrected 9.6 ps. | The pump came on with the first reference edge, after fb had toggled against a flat reference, so the detector's dn side was already latched and the pump ran for only 10 ps of the step's dn pulse. | The reference follows fb through the pre-roll, so the detector sends reset pulses only, and the pump comes on once fb has made three edges. |
| The model overshot 24 ps at tt against 8.6 ps on transistors in CI. | The model started from the transistors' control, which its own f(v) (0.45 V common mode, pump off) puts 5.7e-4 slow, so its step carried a frequency step as well. | The model's control comes from its own f(v) for the frequency that the transistors' pre-roll reached. |
| The model's loop gain came out about a quarter high. | Icp was the pump's DC step, 12.5 µA at tt, while the 50 to 150 ps pulses of the loop deliver 9.9 µA per ps of error, and 15 to 17 µA per ps below 10 ps. | Icp and the short-pulse excess are fitted to a pulse run through the real PFD (pump_pulses). |
| The pulse run at ff stopped on "Transient op failed" at xbias.pdb. | Its own .op at −40 °C, as in the pump's DC run. | It starts from the bias operating point with uic. |
| acquired_ppm read +1087 ppm at tt and +2106 ppm at ff. | The control was read at the step edge, in the middle of the step's own dn pulse, whose spike on C2 is several mV. | It is the mean over the reference cycle before the step's pulse. |
| correction_sign read −1 at ff, a wrong-way correction. | The same spike: the control was read at each reference edge, while that cycle's pulse was under way. | The control is read half a cycle ahead of each edge, between pulses. |
| The spur read −85.3, −79.0 and −76.7 dBc over the last 4, 8 and 11 cycles of one tt waveform. | With 4 cycles after settling the window held only 10 or 11 locked cycles, and the spur falls on a shorter window. | The run goes on until 16 cycles are locked, and the spur is read over those 16; fewer fail the bench. |
| The oscillator deck read −8.2e-4 where the loop deck read −6.8e-4, with en at 2 ns. | The oscillator's state at a given time after en depends on how long it sat with en low after the uic start (−800 ppm 8 ns after en, −640 ppm 24 ns after, with en at 20 ns). | en rises at 20 ns, as in the loop deck. |
| The pump deck stopped on "timestep too small" at ref with 10 ps steps at tt, and at vfast#branch with 4 ps steps at ss. | The same divergence at a floating node as in the loop deck at long steps, and fast driven with no source resistance. | The pump deck runs at the loop deck's 4 ps, takes its finer steps after a step abort, and drives fast through 200 Ω. |
| The transistors' step was 102 to 107 ps, the model's 100 ps. | The next fb edge was predicted from the mean of five periods while the VCO still closed in on its frequency (the ff periods ran 4027 to 4000 ps). | The last two periods predict it. |
| The first loop run at the filter's merge gave every row "not measured". | The pump deck stopped on a time step too small at 41.5 ns with 4 ps steps (vpd#branch), and the bench printed that line and went on at finer steps; signoff takes such a run as void. | The pump deck runs at 3 ps, and a time step too small fails the bench. |
| The same run's step moved −987 ppm of frequency over the settling. | The pre-roll ended while the control's common mode, now on 0.1 pF a side, still settled under the pump's correction, and f follows the common mode at about 1.35e-4 a mV. | The pump deck and the pre-roll run until the common mode is steady within 0.05 mV, and the pre-roll lasts at least 60 ns. |
| model_settling missed at ss (33 %) on the new filter and pump. | The transistors' common mode sagged 7.2 mV while the error stayed positive, and the model's common mode rested on C1 with a VCO that read vcp − vcn only. | The twin carries the common mode on its own node, from held runs of the real pump and the oscillator deck's common-mode slope. |
| The first common-mode node made the model overshoot 39 % more than the transistors at tt. | Its pull-back was a conductance from a 10 mV step and acted over the whole cycle, while the real pull is larger for small moves and acts only in the reset overlap, on the lone pulse's dip. | The pull is a table of five held levels, given only in the overlap. |
| The model's tail moved in 0.5 ps steps, and its 1 ps drift rule read late. | The model's fb is a digital event on the analog time step. | fb edges are timed by the interpolated VCO crossing that clocks them. |
