# Transistor loop

The loop bench (benches/loop_bench.py) runs the whole PLL on transistors, every block with the real bias, at N = 20 and 5.0 GHz, through a −100 ps reference phase step. It then runs the same step in the behavioural model and compares the two. This note gives what the runs on the VCO's second cut showed and the failures we met getting there.

## How a run goes

1. Band and trim come from the vco bench's own search on the corner's deck (`vco_bench.loop_preset`, real bias block, small signal for q_stop, one or two transients for f(v) at the calibrated trim).
2. The control (vcp − vcn) for 5.0 GHz is read off a parabola through the three f(v) points, corrected for the loop deck's longer time step (trapezoidal integration slows an oscillator by (ωh)²/12, about 1.3e-3 at 4 ps against 0.45e-3 at the vco bench's 2.4 ps).
3. The loop deck powers up from zero with the filter preset by `.ic`, hold low and the pump at icode 0. en rises at 20 ns and fast holds the ib_vco filter bypassed. The run stops every 4 ns until two looks at f agree within 1e-4.
4. If that frequency is more than 2e-4 from 5.0 GHz, the deck starts again at a corrected control (the slope from the parabola for the second run, the secant of the last two runs after that).
5. Otherwise the first reference edge is placed 100 ps after the next fb edge, and fast falls and icode goes to 8 with it. The run goes on two reference cycles at a time until the phase error stays within 20 ps of its final value and drifts by less than 1 ps in 8 cycles, and then 8 cycles more.

The bench prints the transistor figures as soon as that run ends, then runs the model's step from the same band, trim and control at the first reference edge, and prints the comparison. At a corner named in `--split-at` it runs the specification's split instead: ten reference cycles on transistors started 15 ps from lock, and the model's whole step.

## Results

Every figure is from a schematic simulation in ngspice. Core time is the ngspice child CPU time that the bench prints (cpu_seconds), measured with four to eight simulations running on the machine's 8 cores. The tt and ss columns are from commit ec72455, the ff column from 99bf42a, whose bench gave the model the preset control rather than the control at the first reference edge (see below). The VCO is the cut of eccee68 and the model that of 8c43f16 in every run.

Command: `make lock-C`, that is `signoff sim signoff/rungyro.toml loop_full --corner C --out build/signoff/loop_full_C`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, trim | 8, 25 | 10, 29 | 4, 26 | |
| control at the step (mV) | −1.10 | 93.1 | 40.3 | ±120 |
| control runs to land within 2e-4 | 2 | 2 | 2 | |
| first error (ps) | −101.2 | −101.5 | −109.6 | |
| overshoot (ps) | 8.6 | 9.6 | 15.5 | |
| settling time (ns) | 224 | 272 | 224 | |
| locked_cycles | 14 | 14 | 14 | ≥ 8 |
| count errors, first ten cycles | 0 | 0 | 0 | 0 |
| spur_dbc at clk_out | −80.0 | −72.4 | −74.8 | ≤ −32 |
| power_mw | 2.07 | 2.36 | 2.03 | ≤ 13 at tt |
| transistor core time (s) | 1436 | 1656 | 1485 | |
| preset core time (s) | 97 | 92 | 123 | |
| model core time (s) | 97 | 106 | 102 | |
| whole bench core time (s) | 1631 | 1855 | 1711 | 1800 |
| peak_error_pct | 184 | 100 | 245 | ≤ 20 |
| settle_error_pct | 36 | 77 | 23 | ≤ 20 |

The same transistor run at tt took 1226 s to 1565 s over three runs, and at ff 1225 s and 1485 s, as the machine's load changed, so the 27 µs a device-timepoint of the ring bench grows to 31 to 39 µs here. Each run is about 440 devices and 4e7 device-timepoints.

The loop locks at every corner with the same shape: the error crosses zero after 50 to 70 ns, overshoots by 9 to 16 ps and decays with the filter's R1·C1 tail (about 125 ns). The settling rule waits for that tail, since a drift below 1 ps in 8 cycles needs the error within about 4 ps of its final value. The plots are doc/plots/lock_tt.png, lock_ss.png and lock_ff.png, from the runs above.

Over the settling the control moves by the equivalent of +178 ppm of frequency at tt, −126 ppm at ss and +161 ppm at ff (acquired_ppm), so the step is not a pure phase step. The likely cause is the ib_vco filter coming in as fast falls on the first reference edge, but no run has isolated it yet.

## Time budget and the split

Each corner's run must stay within 30 core-minutes. At ss the whole run took 31 minutes (1855 s), and 34 minutes in a busier run, so the `loop` bench runs the split there (`--split-at ss`), and lock_corners and the model comparison at ss have no figure in CI. At tt and ff the whole runs took 27.2 and 28.5 minutes (29.6 at tt in a busier run), within the budget but close to the bench's 30-minute cut on a loaded machine, so they stay whole. Most of the time is the settling tail: the run after the step is 284 ns at tt and ff and 332 ns at ss, at 4 ps steps, and each extra control run costs a pre-roll of 52 to 88 ns.

The split at ss, command `signoff sim signoff/rungyro.toml loop --corner ss` on commit ec72455:

| Figure | ss (split) | Limit |
|---|---|---|
| count errors, ten cycles | 0 | 0 |
| correction_sign | 1 | 1 |
| first and last error (ps) | −16.5, −2.6 | |
| spur_dbc at clk_out, cycles 3 to 10 | −64.4 | ≤ −32 |
| power_mw | 2.36 | |
| model's step: overshoot, settling, final error | 0 ps, 440 ns, 0.27 ps | |
| core time: preset, transistors, model, whole (s) | 90, 699, 109, 899 | 1800 |

Every corner needed two control runs, because the vco bench holds the control common mode at 0.45 V while the pump holds 0.643 vdd (0.428 V at ss, 0.473 V at ff). At ss, with +90 mV of differential control, the V-to-I's vcn side is near its threshold, so the loop deck needed 10 mV more than the vco bench's f(v) gave. A vco bench that measured f(v) at the pump's common mode would save one pre-roll, about 4 minutes at ss.

## Model against transistors

The model's step misses the 20 % limits at every corner. At tt its overshoot is 24 ps against 8.6 ps on transistors, and it settles in 288 ns against 212 ns. At ff the overshoot is 54 ps against 16 ps. At ss the model has no overshoot at all and settles in 440 ns against 248 ns. An earlier run at ss started the model at the preset control, 3.4 mV (1.4e-3 in frequency) above the control at the step, because the power-up ramp kicks the filter, and the model then swung to −135 ps. The bench now starts the model from the control at the first reference edge. The ff column still comes from a run that started it at the preset, 0.25 mV (1.7e-4) above.

The frequency that the transistor loop acquires over the settling (above) is part of what the model must reproduce. We have not checked whether its step carries the same shift.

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
| The model's step at ss swung to −135 ps. | The bench gave the model the preset control, and C1 loses 3.4 mV to the power-up kick at ss. | The model starts from the control at the first reference edge. |
