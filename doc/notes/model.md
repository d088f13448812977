# Behavioural model

The model is the whole PLL in ngspice with every block replaced by its behaviour, fitted at each corner to that corner's own block simulations. It has the ports of the top level, so a converter team can include it where the transistors stand:

```
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.include "params_tt.spice"             $ written by model/fit.py for the corner
.include "circuits/filter.sp"          $ the real loop filter
.include "model/rungyro.sp"
xpll vdd 0 ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 rungyro
.control
pre_osdi build/model/vco.osdi          $ make build compiles model/vco.va with OpenVAF
...
```

The oscillator starts on a rising edge of en, as the transistor VCO does, and the codes are read against vdd/2. The logic thresholds of the digital pins are taken against ground, so vss must be the ground node.

## Blocks

| Block | Model | Fitted from |
|---|---|---|
| VCO | Verilog-A two-state limit cycle (model/vco.va) | the transistor VCO on the vco bench's deck, with the real bias block, per band |
| divide-by-2 | XSPICE toggle flop and a delay line, VCO crossing to the counter clock | div2 with its cml2cmos_fb, driven by a sine at the VCO's swing |
| counter | XSPICE 2/3 prescaler, two ripple bits and a retimed output, as in circuits/counter.sp | clock to out of the real counter in the same run |
| PFD | two XSPICE flops with an AND reset | ref to up delay and the up and dn overlap of the real PFD |
| pump | current sources, icode × unit × (1 + slope × (vcp − vcn)) | push and pull of the real pump at three control points |
| filter | circuits/filter.sp itself | |
| output buffer | XSPICE buffer and bridge | VCO crossing to clk_out of the real cml2cmos into 10 fF |

Hold shorts vcp to vcn through 300 Ω and stops the pump, pd stops the oscillator and the pump, and fast has no effect (the model has no bias block). A behavioural common-mode loop holds the pump outputs at 0.643 vdd and moves no differential charge.

### Oscillator

The oscillator is a pair of states (x, y) that turn at the fitted frequency and whose radius settles at the fitted swing. With v = vcp − vcn and q the trim code, in band b:

    f = fc_b + kv_b v + kc_b v^2 + fq_b (q − qc_b)
    g = gr_b (q − qz_b) / (31 − qz_b)
    dx/dt = m x − 2 pi f y,   dy/dt = 2 pi f x + m y,   m = g (1 − (x^2 + y^2) / a^2) for g > 0, else g

outp and outn sit at the tank's common mode ± x/2. The growth rate g is linear in the trim code because the loss conductance is (31 − q) units, so the tank grows above qz_b and decays below it. The steady swing a is the measured ac_b at the calibrated code qc_b and am_b at q = 31, with a square-root approach to zero at qz_b. A rising en steps x by the fitted kick, which gives the band started from en its measured start time at q = 31. There is no phase state, so nothing in the model grows without bound over a long run.

Trapezoidal integration at a fixed step h runs such a loop slow by about (2 pi f h)^2 / 12, 1e-4 at 5 GHz and 1 ps. The card's tstep prewarps the frequency for the deck's largest step, which brings the error below 2e-6 at 1 ps (tests/test_model_run.py checks 2e-5).

| Parameter (band b) | Meaning | Unit |
|---|---|---|
| fc_b, kv_b, kc_b | f at the calibrated code against the control, quadratic through −0.12, 0 and +0.12 V | Hz, Hz/V, Hz/V² |
| fq_b | change of f per trim code, from f at q = 31 | Hz |
| qc_b | calibrated code, q_stop + the logic's TRIM_MARGIN reset value (10) | |
| qz_b | code where the small-signal growth rate crosses zero | |
| gr_b | small-signal growth rate at q = 31 | 1/s |
| ac_b, am_b | differential swing at qc_b and at q = 31 | V peak |
| cm, kick, tstep | tank common mode, state step on en, prewarp step | V, V, s |

Bands that were not run are extrapolated from the nearest measured band with the measured mean step, and bands that were run and failed are given a zero above 31, so they never start in the model.

### Divider input

The divide-by-2 clocks on the tank crossing zero, through a latch that the tank must drive 2 mV past zero either way. A decayed tank therefore stops the count, as the transistor divider stops. The latch threshold is set, not fitted. At 2 mV the crossing moves by less than 1 ps while the swing grows from half to full, so the divider sees no frequency error during a start.

adc_bridge posts each crossing at the time point where it sees it, so every edge carries up to one time step of error. The phase-step run uses 0.5 ps steps.

The divide-by-2's measured delay (about 150 ps) is longer than the period of the upper bands. It therefore sits on a delay line with equal rise and fall delays after a toggle flop that switches in 0.1 ps. As the flop's own clock delay it would let the flop miss every other toggle above 1/div2_delay (6.7 GHz), and the model would count half the VCO's frequency there (tests/test_model_run.py runs the counter at 8.3 GHz against a 130 ps delay).

## The fit

model/fit.py turns the block measurements of one corner into the fit (a dict, saved as fit.json beside each run) and the parameter file. model/vco_adapter.py holds every call into benches/vco_bench.py, and each band is measured on that bench's own deck (the real bias block with fast high, the divide-by-2 and the output buffer on the tank, the control about 0.45 V behind 15 kΩ × res_scale):

1. The bench's small-signal run of the band. Vector fits of the tank impedance at q = 31, q = 15 and around the edge give the growth rate of the main mode against the code. q_stop is the bench's (the highest code at which the mode decays), qz is where the least-squares line through the fitted rates crosses zero, and gr is the rate at q = 31.
2. A transient at the calibrated code qc = q_stop + 10, the reset value of the logic's TRIM_MARGIN (read from rtl/rungyro_pkg.sv, so the fit follows the logic). The tank runs at q = 31 until its swing is steady, which gives f and swing at q = 31, then at qc until steady, and the control is held at 0, +0.12 and −0.12 V, reading f and the swing over the last 1 ns of each hold.

The transients of one temperature share a single running session. The first band starts from en at the en-low operating point (by .ic, as the vco bench starts its runs), which gives the start time to 90 % of the swing at q = 31 and so the kick. Every later band is switched in while the tank runs, which saves a start and a session a band. The session steps at 2.86 ps (50 steps a cycle up to 7 GHz), and when the first steps from the operating point stop on a time step too small it is started again at 2.5 ps and then 2 ps.

The linear fq is a coarse description. On the second VCO f falls by about a third between qc and q = 31, because f falls as the swing grows (tt band 8: 6.11 GHz at q = 18 against 4.00 GHz at q = 31).

## Loop analysis

model/loop.py computes T(s) = (Icp/2π) (Zp + Zn) (2π Kvco/s) / N with the sampling delay exp(−s Tref/2) and the V-to-I pole when the fit gives one (the present fit gives none). For every ratio N = 16 to 24 it takes every measured band whose fitted range reaches N × 250 MHz within ±0.12 V, solves the fitted f(v) for the lock control, and takes Kvco as the slope there and Icp as icode × unit × (1 + slope × v). Each lock point is analysed with the filter at both ends of its R and C spread (res_scale and cap_scale at 0.85 and 1.15, four cases, each side's R1, C1 and C2 read from an .ac run of circuits/filter.sp). The phase margin is 180° plus the phase of T at |T| = 1, and the bandwidth is the highest frequency before |T/(1 + T)| first falls below −3 dB.

The pump code is 8 in every band until the logic's own Icp table is read.

For calibrated cold and run hot (and the reverse), the bands and the pump are measured again at −40 and 125 °C at the corner's process, supply and parameters. The band calibration chose for each ratio at one end keeps its trim code; at the other end its f(v) is shifted by fq for the code difference, the lock control and Kvco are found again, and Icp is the other end's. A case whose lock control leaves ±0.12 V, or whose trim lies at or below the other end's q_stop, is counted as lost.

## The model bench

benches/model_bench.py is the command bench `model`. At its corner it:

1. measures the bias point, the pump, the PFD and the filter, which need no band;
2. finds the bands in use: from band 8 it walks to the band whose calibrated centre lies nearest each N × 250 MHz. The bands rise by construction (cascaded mirrors), so the walk's bracketing bands are the only neighbours measured;
3. measures the divider chain at the swing and frequency of the band nearest 5 GHz, fits, and runs loop.py (pm_deg, bw_min_mhz, bw_max_mhz);
4. at −40 and 125 °C (the corner's own temperature is not run twice, so ss runs only −40 °C and ff only 125 °C) measures the corner's chosen band for each ratio and, when its centre lies more than half a band step from the target, the band beside it; then each end measures the bands the other end chose, and loop.py runs across the ends;
5. runs lock from reset release at N = 16, 18, 20, 22 and 24, with the logic in the model through d_cosim (lock_us is the worst of the five).

The model's phase step is not run here: the loop bench runs it beside the transistors (next section), and the model bench's time is spent on the ends and the five lock runs instead.

When some ratio has no band, or some case is lost across temperature, the figures are printed with _partial in their names, so the row is not met by leaving a case out. When a lock run ends without lock the worst figure is printed as lock_partial_us.

| Figure | Meaning |
|---|---|
| pm_deg, bw_min_mhz, bw_max_mhz | rows 2 at the corner, over bands in use, ratios and the R and C spread |
| pm_cold_cal_hot_deg, bw_min_cold_cal_hot_mhz, bw_max_cold_cal_hot_mhz | codes chosen at −40 °C, loop at 125 °C |
| pm_hot_cal_cold_deg, bw_min_hot_cal_cold_mhz, bw_max_hot_cal_cold_mhz | codes chosen at 125 °C, loop at −40 °C |
| lost_cold_cal_hot_cases, lost_hot_cal_cold_cases | cases that leave the control range or stop the tank |
| lock_us, lock_us_nN, band_nN, trim_nN, cal_fail | lock from reset release, by ratio |
| icp_ua, icp_cold_ua, icp_hot_ua | Icp at icode 8 |
| f_centre_bB_ghz, kvco_bB_ghz_per_v, q_bB, q_stop_bB | each band measured (suffix _cold, _hot at the ends) |
| core_seconds, device_timepoints | cost of the run |

The plot of a lock run's codes against time is written beside the run when matplotlib is there, and by `python3 -m model.lock RUN_FOLDER PLOT.png` from the run's folder otherwise.

## Comparison with the transistors

The loop bench runs the same step in the model through model/twin.py:

```
from model.twin import step_twin
from model.compare import comparison
twin = step_twin(header, netlist, folder, band, trim, ratio, icode, control)
figures = comparison((twin["times"], twin["errors"]), (times, errors))
```

step_twin measures what the step uses at the corner (the band at the given trim without a search, the pump, the PFD and the dividers) and runs the step: the oscillator runs at the preset control with the pump code at 0; once fb is steady, the first reference edge is placed 100 ps after an fb edge and the pump code is applied on it. The trace is the phase error (fb minus reference, s) at each reference edge, timed from the first one, until the last 16 errors drift by less than 1 ps.

Since the step is the same in both runs, the peak compared is the overshoot of the opposite sign, measured from the settled value (the mean of the last 8 errors, which must drift by less than 1 ps). The settling time is the first edge from which the error stays within 20 ps of the settled value and the next 8 errors drift by less than 1 ps. peak_error_pct and settle_error_pct are the model's differences from the transistors' figures, in percent of the transistors'.

## Results

Every figure below comes from `signoff sim signoff/rungyro.toml model --corner C` on the present VCO, with the bench entry of the model bench in the configuration.

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg (at least 45°) | 56.1 | not printed: N = 22 and 24 have no band (partial 28.9) | 51.7 |
| bw_min_mhz (at least 5 MHz) | 6.74 | not printed (partial 5.27) | 9.60 |
| bw_max_mhz (at most 25 MHz) | 14.5 | not printed (partial 39.3) | 18.8 |
| least margin at | band 2, N = 16, R and C × 1.15 | band 13, N = 16 | band 0, N = 16, R and C × 1.15 |
| bands chosen for N = 16, 18, 20, 22, 24 | 3, 5, 8, 10, 11 | 8, 10, 14, none, none | 0, 1, 3, 4, 6 |
| bands that failed at the corner | 12, 13 | 6, 7, 11, 12, 15 | none of 0 to 8 |
| Icp at icode 8, slope against vcp − vcn | 9.75 µA, −0.31 /V | 10.82 µA, −0.23 /V | 9.52 µA, −0.42 /V |
| ref to up, reset pulse | 20.8 ps, 53.6 ps | 26.7 ps, 64.0 ps | 16.4 ps, 46.9 ps |
| divide-by-2, counter clock to out | 132.7 ps, 16.2 ps | 130.2 ps, 22.6 ps | 133.0 ps, 12.0 ps |
| Icp at −40 °C and at 125 °C | no band at −40 °C; 14.27 µA at 125 °C | no band at −40 °C | 9.52 µA and 18.93 µA |
| Kvco at 125 °C | bands 3, 5, 8, 10, 11: 1.21 to 1.56 GHz/V (2.41 to 2.98 at 25 °C) | | bands 0 to 6: 1.19 to 1.38 GHz/V (3.36 to 4.29 at −40 °C) |
| calibrated cold, run hot | not analysed: no band starts at −40 °C | not analysed | all 5 ratios lost: the cold trim lies at or below q_stop at 125 °C |
| calibrated hot, run cold | not analysed | not analysed | 52.1°, 9.75 to 18.45 MHz |
| model phase step at N = 20 (band, trim) | 8, 2 | 14, 13 | 3, 17 |
| first error, overshoot, settling | −99.3 ps, 14.2 ps, 276 ns | −97.9 ps, 12.4 ps, 240 ns | −100.1 ps, 16.7 ps, 240 ns |
| core time (VCO runs) | 682 s (604 s) | 393 s (329 s) | 557 s (490 s) |

At ss the VCO's highest working band centres at 4.99 GHz, so 5.5 and 6.0 GHz are out of reach, and at −40 °C no band of tt or ss process starts within 15 ns at q = 31. These are failures of the present VCO, and the bench prints them rather than working round them. The ss and ff runs were made before the two last changes to the bench (the divider ratio read by whole counts, and the cross-temperature analysis taking only the band calibration chose); the ss figures do not depend on them, and ff was run again with them (the table gives that run).

The cost is almost all VCO runs: about 35 s of core time a band that starts, and up to 45 s for one that fails to start within 15 ns. At tt the bench runs 13 bands at 25 °C, 3 at −40 °C and 7 at 125 °C. That is over the 10 core-minutes a corner the sign-off allows the bench, and a fault aimed at a row of this bench reruns it at every corner.

The planted fault tests/faults/model_filter_c2.patch (C2 typed as 4p instead of 0.4p on both sides of the filter) gave pm_deg = 20.7° and bw_min_mhz = 4.65 MHz at tt, against 56.1° and 6.74 MHz without it (`signoff sim signoff/rungyro.toml model --corner tt` in a patched copy of the project). Its phase step overshot by 55.1 ps and settled in 648 ns.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| OpenVAF rejected an array of band parameters and token pasting in a macro | neither is supported | nine scalar parameters a band, selected by a case statement |
| The model ran 1e-4 slow at 5 GHz with 1 ps steps | trapezoidal integration of the two-state loop | frequency prewarped for the deck's largest step |
| fb ran 4e-4 fast during the pre-roll at the calibrated code | the divider latch crossed at ±20 mV, and the crossing moved while the swing grew slowly | latch threshold 2 mV |
| Reading the waveform after every reference cycle took longer than the run | wrdata writes the whole history, so the reads grow with the square of the run | read every 16 cycles |
| Band 8 at tt fell into a slow mode after the trim staircase and never grew again (real bias block) | the present VCO's slow mode, which the vco bench's stand-in did not show | none here; the growth-rate line replaced the staircase |
| Bands 0 to 2 failed with 3 edges in the window | a 1 ns reading window at 3 GHz | the vco bench's 1.5 ns window |
| The band search measured every band at tt and at both ends | failed bands and bands out of order sent the walk far | walks look two bands ahead at most; the ends search one band either side of the corner's choice |
| On the second VCO the model locked N = 20 at tt in band 15 at 32 mV of control, near 10 GHz | the divide-by-2's 149 ps delay was the toggle flop's own clock delay, so above 6.7 GHz the flop missed every other toggle and the counter read half the frequency | the delay moved to a line after the flop; a test counts at 8.3 GHz against a 130 ps delay |
| Transients of tt bands 2 and 4 stopped 15 ps after the start on a time step too small at the bias block's pdb node | the vco bench then started from the en-low operating point with uic, which left the devices' internal nodes at 0 V; 3 ps steps failed where 2.5 ps passed | the vco bench now starts by .ic without uic; the model's session also starts again at 2.5 and 2 ps |
| The pump run at tt and −40 °C stopped on a time step too small at the bias block's pdb node as UP rose | a 20 ps largest step | run again at 8 ps |
| A band at 125 °C was read as steady 2 ns after en, before the tank had started | a tank that has not started holds a flat envelope of a few mV | steady needs a swing of 30 mVpp as well |
| The start time could not be read in the first band at tt and ff, so no kick was fitted | en rising leaves a 90 mV burst on the tank that dies within 0.4 ns before the tank grows | the growth is fitted from the last half cycle below 5 % of the swing |
| The model bench took 990 core-s at tt, against 600 | a session a band, the five lock runs side by side (each took about 25 % more core time than alone on the loaded machine) and every band measured at both temperature ends | one running session for the transients and one for the small-signal runs at each temperature, lock runs one after another |
| An ss run mixed the logic's margins | the logic's TRIM_MARGIN reset changed from 3 to 10 while the run was going, and the d_cosim library was rebuilt under it | the run was discarded and made again |
