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

model/rungyro.sp holds four subcircuits, each built on the one below it.

| Subcircuit | Contents | Used by |
|---|---|---|
| rungyro_analog | the analog loop, with fb, up, dn and wide as digital nodes | the three below |
| rungyro | rungyro_analog with the top level's pins and the monitors fb, up, dn and wide as analog nodes | user decks, the loop bench's twin (model/run.py) |
| rungyro_core | rungyro_analog with the calibration logic through d_cosim, its register read port (r7_l to r0_l) and the monitors left digital | the model bench's lock runs (model/lock.py) |
| rungyro_pll | rungyro_core with rdata and the monitors bridged to analog, pin for pin | user decks that run the logic |

Every analog output of an XSPICE bridge costs time at every time point, whether it moves or not. The lock runs therefore use rungyro_core and read STATUS from the read port's events (ngspice's eprint), and the monitors live in the wrappers. Inside a wrapper the loop's nodes carry one more level of name (xpll.xanalog.vcp in rungyro, xpll.xcore.xanalog.vcp in rungyro_pll).

## Blocks

| Block | Model | Fitted from |
|---|---|---|
| VCO | Verilog-A two-state limit cycle (model/vco.va) | the transistor VCO on the vco bench's deck, with the real bias block, per band |
| divide-by-2 | XSPICE toggle flop and a delay line, VCO crossing to the counter clock | div2 with its cml2cmos_fb, driven by a sine at the VCO's swing |
| counter | XSPICE 2/3 prescaler, two ripple bits and a retimed output, as in circuits/counter.sp | clock to out of the real counter in the same run |
| PFD | two XSPICE flops with an AND reset | ref to up delay and the up and dn overlap of the real PFD |
| pump | current sources, icode × unit × (1 + slope × (vcp − vcn)), with the excess of short lone pulses, pump_bump × (1 − 2 lag1 + lag2) of Icp through two lags of pump_bump_time | Icp, bump and its time from the charge per cycle of pulses through the real PFD at 0, ±5, ±10, ±20, ±50 and ±100 ps; slope and delay from the push and pull of the real pump at three control points |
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

The linear fq is a coarse description. On the second VCO f falls by about a fifth between qc and q = 31, because f falls as the swing grows (tt band 8: 5.00 GHz and 230 mVpp at q = 25 against 4.02 GHz and 339 mVpp at q = 31).

## Loop analysis

model/loop.py computes T(s) = (Icp/2π) (Zp + Zn) (2π Kvco/s) / N with the sampling delay exp(−s Tref/2) and the V-to-I pole when the fit gives one (the present fit gives none). For every ratio N = 16 to 24 it takes every measured band whose fitted range reaches N × 250 MHz within ±0.12 V, solves the fitted f(v) for the lock control, and takes Kvco as the slope there and Icp as icode × unit × (1 + slope × v). Each lock point is analysed with the filter at both ends of its R and C spread (res_scale and cap_scale at 0.85 and 1.15, four cases, each side's R1, C1 and C2 read from an .ac run of circuits/filter.sp). The phase margin is 180° plus the phase of T at |T| = 1, and the bandwidth is the highest frequency before |T/(1 + T)| first falls below −3 dB.

The pump code is the reset value of the logic's Icp table (icode 8) in every band, and Icp is the pump's charge per ps of phase error at ±5 ps, taken from the pulse run, because the loop in lock works within a few ps of zero error.

For calibrated cold and run hot (and the reverse), the bands and the pump are measured again at −40 and 125 °C at the corner's process, supply and parameters. The band calibration chose for each ratio at one end keeps its trim code; at the other end its f(v) is shifted by fq for the code difference, the lock control and Kvco are found again, and Icp is the other end's. A case whose lock control leaves ±0.12 V, or whose trim lies at or below the other end's q_stop, is counted as lost.

### Loop gain over temperature

The calibration is made once, at whatever temperature the chip is at, and no block senses temperature afterwards. So the loop gain must hold at fixed codes. For each ratio, loop.loop_gain_temperature() takes the band and trim chosen at the corner and evaluates Icp × Kvco at the corner's own temperature and at −40 and 125 °C. At each temperature the band's f(v) is shifted by fq for the code difference, as above, Kvco is the slope at the lock control and Icp is icp_lock_unit × icode × (1 + slope × v) from that temperature's pulse run. loop_gain_temp_ratio is the largest product over the smallest, worst over the ratios, and the row model_loop_gain_temp holds it to 1.5. When a lock control leaves ±0.12 V the product is read at the nearest point of the range, where the loop would run its control to, and the figure is printed as loop_gain_temp_partial_ratio, so the row cannot be met by a case that does not lock.

### Bandwidth spread

bw_spread is the most bandwidth over the least, over every band, ratio and filter case of the loop analysis at the corner and at each end, each end analysed at its own temperature. It has no row and goes in the datasheet. The spread over several corners comes from the fits that each model bench run leaves in its folder:

```
python3 -m model.loop --spread RUN_tt/fit.json RUN_tt/fit_cold.json RUN_tt/fit_hot.json RUN_ss/fit.json ...
```

Each fit is analysed on its own, as the bench analyses it. The command prints bw_spread_partial and exits 1 when some fit has a ratio that no band reaches.

### Supply ripple and noise

The IP's tolerance of supply ripple and noise is estimated from the measured pushing and the loop's transfer at the fitted lock points:

```
python3 -m model.loop --pushing 16.9 RUN_tt/fit.json
```

The supply moves f by the pushing times its own move, and the loop passes the resulting phase to clk_out through its high-pass, 1 − H = 1/(1 + T). A ripple of amplitude A at 250 MHz, well above the loop bandwidth, is narrow-band FM with index β = pushing × A × |1 − H| / 250 MHz, and each sideband lies β/2 below the carrier. supply_ripple_mv is the A that puts the spur at −32 dBc. At 250 MHz the sampled loop is only roughly continuous, but |T| is far below 1 there, so 1 − H is close to 1 whatever its phase. White supply noise of density e gives phase noise (pushing × e / f)² |1 − H|², and supply_noise_nv_per_rthz is the e whose phase noise, integrated from 10 kHz to 100 MHz, gives 1 ps rms at N × 250 MHz. Both are the least over every lock point and filter case, and both are estimates from a linear model, not simulations of a supply disturbance.

At tt, from the fits of the model bench run on commit 957ddd9 and the 16.9 GHz/V that band 9 pushes in separate supply runs (design review, R4-3), the command gives 0.746 mV of ripple (band 10, N = 22) and 2.66 nV/√Hz of white noise (band 5, N = 16, R × 0.85, C × 1.15). The fits at −40 and 125 °C give 0.746 mV and 2.92 nV/√Hz, and 0.744 mV and 2.25 nV/√Hz (N = 16 not reached at 125 °C). The ripple hardly depends on the loop, since |1 − H| is within 0.4 % of 1 at 250 MHz. It scales as 1/pushing, so a pushing within Kvco (about 3 GHz/V) would tolerate about 4 mV.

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
| pm_cold_deg, bw_min_cold_mhz, bw_max_cold_mhz (and _hot) | codes chosen and loop at −40 °C (at 125 °C), over the bands measured there |
| pm_cold_cal_hot_deg, bw_min_cold_cal_hot_mhz, bw_max_cold_cal_hot_mhz | codes chosen at −40 °C, loop at 125 °C |
| pm_hot_cal_cold_deg, bw_min_hot_cal_cold_mhz, bw_max_hot_cal_cold_mhz | codes chosen at 125 °C, loop at −40 °C |
| lost_cold_cal_hot_cases, lost_hot_cal_cold_cases | cases that leave the control range or stop the tank |
| loop_gain_temp_ratio | Icp × Kvco over temperature at the corner's codes, largest over smallest, worst ratio (row model_loop_gain_temp) |
| bw_spread | most bandwidth over least, at the corner and both ends |
| lock_us, lock_us_nN, band_nN, trim_nN, cal_fail | lock from reset release, by ratio |
| icp_ua, icp_cold_ua, icp_hot_ua | Icp at icode 8 from long pulses (the model's pump) |
| icp_lock_ua, icp_lock_cold_ua, icp_lock_hot_ua | Icp at icode 8 at ±5 ps of phase error (the loop analysis) |
| f_centre_bB_ghz, kvco_bB_ghz_per_v, q_bB, q_stop_bB | each band measured (suffix _cold, _hot at the ends) |
| core_seconds, device_timepoints | cost of the run |

The plot of a lock run's codes against time is written beside the run when matplotlib is there, and by `python3 -m model.lock RUN_FOLDER PLOT.png` from the run's folder otherwise.

## Comparison with the transistors

The loop bench runs the same step in the model through model/twin.py:

```
from model.twin import step_twin
from model.compare import comparison
twin = step_twin(header, netlist, folder, band, trim, ratio, icode, frequency_hz, cm_slope_hz_per_v)
figures = comparison((twin["times"], twin["errors"]), (times, errors))
```

step_twin measures what the step uses at the corner (the band at the given trim without a search, the pump with its pulse run, the PFD, the dividers and the filter). It presets the control from the model's own f(v) of the band for `frequency_hz`, the VCO frequency that the transistors' pre-roll reached, so both steps start from the same frequency. The transistors' control would put the model off by several parts in 1e4, since the fit's f(v) is measured at 0.45 V of control common mode behind 15 kΩ with the pump off.

The step then follows the loop bench's sequence. The reference follows fb while the oscillator starts, the pump code rises once fb has made three edges, and once fb is steady a clock takes the reference over, its first edge 100 ps after an fb edge. The trace is the phase error (fb minus reference, s) at each reference edge from that one, until the last 16 errors drift by less than 1 ps. The model's fb is a digital event on the analog time step (0.5 ps), so the twin times each fb edge by the interpolated VCO crossing that clocks it, plus the mean lag between the two. Read from the digital edges, the tail moves in 0.5 ps steps and the 1 ps drift rule reads late.

The twin also carries the control's common mode, which the model deck otherwise rests on the fitted C1 of each side. The real filter's common mode has only its own 0.1 pF a side, every lone UP or DN pulse takes charge from both sides, and the pump gives it back only in the reset overlap. At ss the common mode sags by about 7 mV while the error stays near 35 ps, and with f moving by about 1e-4 a mV of common mode that is as much frequency as 2 mV of differential control. The twin measures three things on the real blocks at the corner (model/common_mode.py):

| Parameter | Meaning | Measured from |
|---|---|---|
| cm_lone_up, cm_lone_dn, cm_fresh_up, cm_fresh_dn, cm_time | common-mode current into each side during a lone UP or DN pulse, i + j exp(−t/τ) from the pulse's start | the common-mode charge of each cycle of the pump's pulse run, fitted as a + i·|e| + j·τ(1 − exp(−|e|/τ)) on each sign |
| cm_level_k, cm_pull_k | the pump's mean pull on each side a cycle against the common mode's move (0, −2, −5, −10 and +5 mV) | a second pulse run at zero error with the outputs held at each level in turn |
| cm_pull_gain | the cycle over the reset overlap | the PFD's overlap |
| cm_cap | each side's common-mode capacitance | the filter's admittance with both sides on one source |
| cm_ratio | the oscillator's common-mode slope over its differential slope | the loop bench's oscillator deck (vco_cm_ppm_per_mv) over the fit's Kvco at the preset control |

In the deck (model/rungyro.sp) one node, cm_move, carries each side's move. It is charged by the lone-pulse current while UP or DN is on alone, and by the pull from the table only while both are on, scaled by cm_pull_gain so that a cycle gets the held run's mean. The pull has to act in the overlap because it acts on the dip that the lone pulse has just left, about 1.2 mV at tt. Spread over the whole cycle, the held run's table puts the sag for a 19 ps error at about 2.9 mV at tt, where the transistor loop sags by 1.8 mV. The VCO reads vcp − vcn plus cm_ratio times cm_move. The model bench's fit has no common-mode entry, so its node carries nothing and the VCO reads vcp − vcn alone.

The twin also sets its band's slope to the one the loop deck reads at its operating point (control_slope_ghz_per_v of the loop bench), scaling kv and kc about the preset control and moving fc so that f there stays (matched_slope). On the oscillator of 4f712ba the fit's own slope at tt was 5.25 GHz/V against the loop deck's 6.11, where before the two agreed within 3 %, and the twin's step overshot 15.0 ps against 11.8 ps. The bench prints the fit's own slope as model_fit_kvco_ghz_per_v.

Since the step is the same in both runs, the peak compared is the overshoot of the opposite sign, measured from the settled value (the mean of the last 8 errors, which must drift by less than 1 ps). The settling time is the first edge from which the error stays within 20 ps of the settled value and the next 8 errors drift by less than 1 ps. peak_error_pct and settle_error_pct are the model's differences from the transistors' figures, in percent of the transistors'. The loop notes give the results and the attempts at the two rows.

## Results

Every figure below comes from `signoff sim signoff/rungyro.toml model --corner C` for C = tt, ss and ff on commit 3024f9f, with the second VCO as landed, the logic at its TRIM_MARGIN reset of 10 and its Icp table at the reset icode 8, the acquisition that goes back to step 6 after a failed lock window, and the re-trim that starts at the old band's q_stop + 5 (the logic's notes). The loop analysis takes the pump's gain at ±5 ps of phase error from the pulse run (section "Loop analysis"). The three corners ran side by side, which raises the core time of each run. The ss corner runs at 125 °C and ff at −40 °C, so their own temperature is one of the ends.

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg (at least 45°) | 52.9 | 56.3 | 47.4 |
| bw_min_mhz (at least 5 MHz) | 11.61 | 5.91 | 14.94 |
| bw_max_mhz (at most 25 MHz) | 17.99 | 11.84 | 23.18 |
| least margin at | band 4, N = 16, R and C × 1.15 | band 11, N = 20, R and C × 0.85 | band 7, N = 22, R and C × 1.15 |
| least bandwidth at | band 10, N = 22, R × 0.85, C × 1.15 | band 11, N = 20, R × 0.85, C × 1.15 | band 6, N = 24, R × 0.85, C × 1.15 |
| most bandwidth at | band 4, N = 16, R × 1.15, C × 0.85 | band 6, N = 16, R × 1.15, C × 0.85 | band 7, N = 22, R × 1.15, C × 0.85 |
| lock_us (at most 5 µs), worst of N = 16 to 24 | 3.85 (N = 16) | 3.59 (N = 24) | 3.64 (N = 20) |
| lock by ratio N = 16, 18, 20, 22, 24 (µs) | 3.85, 3.77, 3.20, 3.67, 3.09 | 1.94, 2.71, 3.50, 2.93, 3.59 | 3.57, 3.61, 3.64, 3.63, 3.13 |
| bands the logic locked in, N = 16 to 24 | 4, 6, 8, 9, 11 | 7, 8, 10, 12, 14 | 1, 3, 4, 6, 7 |
| trim at lock | 24, 25, 25, 25, 26 | 29, 27, 28, 29, 31 | 26 at every ratio |
| Icp at icode 8: settled, long pulses, at ±5 ps | 10.22, 8.18, 13.52 µA | 8.82, 6.96, 12.28 µA | 11.33, 8.97, 14.38 µA |
| Icp slope against vcp − vcn | −0.09 /V | −0.07 /V | −0.14 /V |
| ref to up, reset pulse | 20.7 ps, 54.7 ps | 26.7 ps, 65.4 ps | 16.3 ps, 47.7 ps |
| divide-by-2, counter clock to out | 142.9 ps, 17.1 ps | 153.7 ps, 23.7 ps | 140.0 ps, 12.6 ps |
| core time | 1018 s | 737 s | 829 s |

The pump's charge per ps of phase error is 1.27 to 1.39 times its settled current at ±5 ps and about 0.8 times at 50 to 100 ps, so the loop in lock has more gain than the settled Icp gives. With the settled Icp the least bandwidth at ss was 4.39 MHz at icode 8, which the pump at icode 10 lifted to 5.24 MHz. With the gain at ±5 ps, icode 10 would put the least margin at ff at about 44° and the most bandwidth at about 26.5 MHz (loop.py on the icode-10 fits), so the reset code stays 8.

The ss run at icode 8 with the settled Icp ended in cal_fail at N = 20, 3.86 µs after reset release (cause 15). Band 10 at q = 28 runs near 5.0 GHz at zero control there, and the control swung to +70 mV after hold fell and came back, so the first lock window failed during the swing and step 7 had no time for another. The logic now goes back to step 6 after a failed window, and the logic's notes give the case.

### On the floating filter, with the twin's common-mode node

The model bench on commit 6b29b5e (`signoff sim -j 1 signoff/rungyro.toml model --corner C --out build/signoff/f1_model_C`, tt and ff side by side, then ss) gives the loop analysis of the pump notes' runs on 665b7f1 unchanged, since the bench's fit has no common-mode entry. The lock runs move by at most 0.02 µs.

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg (at least 45°), pm_n16_deg | 56.0, 56.0 | 50.9, 52.1 | 51.9, 52.5 |
| bw_min_mhz, bw_max_mhz (5 to 25 MHz) | 10.87, 17.10 | 5.85, 11.14 | 13.63, 22.26 |
| lock_us (at most 5 µs) | 3.82 | 3.54 | 3.60 |
| core time (s, model_core_time at most 600, on the pending list) | 696 | 554 | 661 |

The planted fault (tests/faults/model_filter_c2.patch) is still caught. In a copy of commit 2ecce90 (6b29b5e with notes added) with the patch applied, `signoff sim -j 1 signoff/rungyro.toml model --corner tt` gave pm_deg = pm_n16_deg = 24.0°, bw_min_mhz = 7.55 and bw_max_mhz = 9.74, so dr6_phase_margin (at least 45°) misses. That run took 756 core-s.

### On the oscillator of 4f712ba, R1 = 4.8 kΩ and C1 = 8.5 pF

`signoff sim -j 1 signoff/rungyro.toml model --corner C --out build/signoff/g1_model_C`, tt and ff on commit c468ed6 and ss on ce94fe2 (the twin's slope only, which the bench does not use), on a shared machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg (at least 45°), pm_n16_deg | 53.3, 56.1 | 50.1, 52.1 | 56.7, 60.4 |
| bw_min_mhz, bw_max_mhz (5 to 25 MHz) | 6.13, 13.93 | 5.25, 8.63 | 7.43, 23.10 |
| lock_us (at most 5 µs) | 3.73 | 3.69 | 3.50 |
| core time (s, model_core_time at most 600, on the pending list) | 883 | 627 | 802 |

These are the figures that the scaled fits gave before the change (pump notes, section "Filter"). The bench's Kvco comes from the oscillator fit, which at 5 GHz reads 14 % (tt) and 27 % (ss) below the slope of the loop deck's oscillator deck (loop notes, section "With the oscillator of 4f712ba"). Taken at the loop deck's slope, the narrow end at ss would move up and the margin there would change, and we have not rerun the analysis that way.

The planted fault, re-cut against the new filter, is still caught: in a copy of commit 735f3e0 with tests/faults/model_filter_c2.patch applied, `signoff sim -j 1 signoff/rungyro.toml model --corner tt` gave pm_deg = 38.2° and pm_n16_deg = 39.1°, so dr6_phase_margin misses. The slipped C2 now puts the pole at 12.6 MHz instead of 6.3 MHz, so the margin falls to 38° rather than 24°. That run took 761 core-s.

### Across temperature

Each end measures its bands at its own calibrated codes (q_stop there + 10). The figures are from the runs of the table above (commit 3024f9f). With the codes chosen at the same end the loop gives the figures in the first rows, and with the codes chosen at the other end every case is lost.

| Figure | tt | ss | ff |
|---|---|---|---|
| −40 °C, codes chosen there: pm, bw_min to bw_max | 47.6°, 14.04 to 23.00 MHz | 45.8°, 14.03 to 24.79 MHz | the corner itself |
| 125 °C, codes chosen there: pm, bw_min to bw_max | N = 16 not reached among bands 4 to 11 (partial 55.7°, 5.63 to 9.92 MHz) | the corner itself | N = 16 not reached, band 0 at 4.41 GHz (partial 56.8°, 6.17 to 9.82 MHz) |
| calibrated cold, run hot | all 5 ratios lost: outside the control range | all 5 lost: outside the control range | all 5 lost: outside the control range |
| calibrated hot, run cold | all 5 lost: outside the control range | all 5 lost: outside the control range | all 5 lost: outside the control range |
| f of band 8 at each end's own calibrated code, −40 / 25 / 125 °C | 4.87 / 5.00 / 5.61 GHz | 3.77 / – / 4.28 GHz | 6.33 / – / not measured |
| Kvco/f, −40 and 125 °C (1/V) | 0.79 to 0.84 and 0.31 to 0.32 | 0.91 to 0.97 and 0.37 to 0.39 | 0.66 to 0.70 and 0.26 to 0.27 |
| Icp at icode 8 at ±5 ps, −40 and 125 °C | 12.08 and 13.63 µA | 10.89 and 12.28 µA | 14.38 and 16.39 µA |
| q_stop, −40 and 125 °C | 14 to 15 and 18 to 20 | 12 to 14 and 18 to 21 | 16 and 19 to 20 |

The pump holds its share of the loop gain over temperature as RR-4 asks (Icp at ±5 ps moves by −11 % and +1 % about tt), but the VCO does not. Each end at its own calibrated code, f of a band rises by about 14 to 15 % from −40 to 125 °C, and with the cold end's code kept at 125 °C the fitted change per code (−110 to −235 MHz a code at tt) puts it higher still, against a fine range of ±3 to ±12 % (Kvco/f times 0.12 V). So no code chosen at one end can lock at the other. Kvco/f also falls by 2.4 to 2.7 times over the same span, because the V-to-I's share of the tail current goes as 1/(I_bias R) and the bias makes I_bias R grow with temperature. Even with a recalibration at each temperature, Icp·Kvco/N then spans about 2.3 : 1 at fixed process, and at 125 °C the least bandwidth is 5.6 to 5.9 MHz (tt and ss) and the fine range ±3 to 4 %. At ss and −40 °C the most bandwidth is 24.8 MHz, 0.2 MHz inside the limit. q_stop rises by 3 to 7 codes from −40 to 125 °C against the 2 allowed, which the margin of 10 absorbs.

At 125 °C the ends are searched one band either side of the corner's choice, so at tt band 3 and below were not measured there; at ff band 0 is the lowest band and its range ends at 4.28 GHz, so N = 16 is out of reach at ff and 125 °C.

The loop gain over temperature and the bandwidth spread came with the runs of the fourth cost attempt (commit 957ddd9, `signoff sim signoff/rungyro.toml model --corner C -j 1 --out build/signoff/model_C`, with the VCO and the pump above). Icp × Kvco is in µA GHz/V at the codes chosen at the corner. At every corner one end puts every case beyond the fine range, so the product there is read at the end of the control range and the figure prints as loop_gain_temp_partial_ratio.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp × Kvco at −40 °C, N = 16 to 24 | 39.4 to 54.6 | 36.4 to 52.3 (read at +120 mV) | 39.7 to 58.8 |
| Icp × Kvco at 25 °C | 30.0 to 45.7 | | |
| Icp × Kvco at 125 °C | 16.1 to 23.9 (read at −120 mV) | 17.1 to 26.8 | 15.7 to 24.7 (read at −120 mV) |
| loop_gain_temp_partial_ratio (at most 1.5) | 2.52 (N = 20) | 2.23 (N = 18) | 2.53 (N = 16) |
| bw_spread, corner and ends | 4.09, partial (N = 16 not reached at 125 °C) | 4.20 | 3.76, partial (as tt) |
| core_seconds | 566 | 405 | 475 |

Over the three corners at their own temperatures the spread is 3.92 : 1 (5.91 MHz at ss, band 11, N = 20, to 23.18 MHz at ff, band 7, N = 22), and with the ends of every corner 4.40 : 1 (5.63 MHz at tt and 125 °C to 24.79 MHz at ss and −40 °C), from `python3 -m model.loop --spread` on the seven fits of those runs.

### Planted fault

tests/faults/model_filter_c2.patch (C2 typed as 4p instead of 0.4p on both sides of the filter) gave pm_deg = 21.7°, bw_min_mhz = 5.41 MHz and bw_max_mhz = 6.91 MHz at tt, against 57.5°, 8.54 and 13.31 MHz without it, so the row phase_margin catches it. It was run once, as `signoff sim signoff/rungyro.toml model --corner tt --out build/signoff/fault_tt` in a copy of the project with the patch applied, from the commit before the last cost change (the VCO looks then wrote vd, the common mode and the divider at every look, which changes the core time and no figure). Lock came at 4.59 µs there.

### Cost

The model bench missed its 600 core-s a corner at every corner (1000, 719 and 819 s) in the runs of the third attempt below, and met it at every corner (566, 405 and 475 s) in the runs of the fourth, made one bench at a time. The runs of the Results table, three corners side by side, took 1018 s at tt, 737 s at ss and 829 s at ff, with the pump's pulse run (about 20 s at each temperature) added since. Earlier runs of the same bench with the logic before the shorter re-trim took 788, 571 and 676 s on a quieter machine and 967, 731 and 819 s on a busier one, so the load on the machine moves the figure by a quarter or more, and ss has been both within 600 s and over it. About half is the VCO sessions, 17 to 24 bands at 11 to 14 s of ngspice analysis each and the rest in writing the whole history at every look, and a third or more is the five lock runs (50 to 61 s each on average in the runs of the Results table, for 1.9 to 3.8 µs of model time). The planted filter fault is aimed at the row dr6_phase_margin, which holds at tt only, so the fault reruns the bench once and the model bench takes about 60 core-minutes of the sign-off's 200 with it.

Four attempts at the 600 s were made, each with `signoff sim signoff/rungyro.toml model --corner C`:

1. one VCO session a band, lock runs side by side: 990 s at tt;
2. one running VCO session a temperature, with the next band switched in while the tank runs, lock runs one after another: 882 s at tt and 726 s at ff;
3. as 2, writing only the differential tank voltage at each look: 1000 s at tt, 719 s at ss and 819 s at ff, on a machine with more runs beside it;
4. the lock runs on rungyro_core, whose monitors and register read port stay digital, with STATUS read from the read port's events: 566 s at tt against 596 s for the same bench before (commits 957ddd9 and cbf0b6a, `--corner tt -j 1 --out build/signoff/model_tt`, one after the other on a machine shared with other simulations), and 405 s at ss and 475 s at ff on 957ddd9.

The two runs of attempt 4 split as follows (core-s). Every figure they print is the same except lock_us and its ratios (below) and the new loop_gain_temp_partial_ratio and bw_spread_partial.

| Item | Before (cbf0b6a) | After (957ddd9) |
|---|---|---|
| VCO sessions, 8 bands at each of 25, −40 and 125 °C | 257.0 | 251.0 |
| five lock runs | 213.1 | 191.2 |
| pump, DC and pulse runs at three temperatures | 76.6 | 76.4 |
| bench itself (Python) | 25.5 | 23.4 |
| dividers, PFD, bias and filter | 22.8 | 23.0 |
| VCO walks outside the sessions | 1.4 | 1.4 |
| core_seconds | 596.4 | 566.4 |

The load on the machine moves every item by several percent, so the lock runs were also compared back to back, old and new deck in turn on the same fit (tt, N = 16 to 24): 206.1 against 179.1 core-s, with 4.58e6 against 4.46e6 time points, so 45.0 against 40.2 µs a time point. In a 1.1 µs lock deck, the monitors and the read port cost 13 % together, measured in three alternating runs of each deck. These were tried and not kept:

- clk_out left digital as well cut the same deck by another fifth (9.3 to 7.3 s) and its time points by 22 %. But the model's oscillator then runs on uniform 6 ps steps, where its prewarp leaves it 1.9e-4 (band 4) to 7.9e-4 (band 11) slow at tt, against 0.5e-4 to 1.4e-4 fast with clk_out's breakpoints (band 8 alone at uniform steps of 2, 3, 4 and 6 ps: −1.8e-5, −6.2e-5, −1.5e-4 and −4.9e-4). So clk_out stays bridged until the card's prewarp holds at uniform steps.
- The register port's inputs from a digital source gave 6 %, and five code outputs that the model does not read as analog (m3, fast, lock, cal_done, cal_fail) left unbridged about 1 % more. Both are within the spread of the machine, so neither was kept.
- KLU in place of the default solver changed nothing (7.96 s against 7.97 s).

The best figures are those of attempt 4, within the 600 s at every corner on this machine but not measured in CI, where the last runs took 768 to 982 s. What remains is the VCO sessions, about 10.5 s a band at each temperature, and the pump's pulse run, 18.5 s at each temperature (twelve 4 ns reference cycles at 5 ps steps). Today f at fixed codes moves by 15 to 30 % over temperature, so each end searches its own bands and measures 8. With an oscillator whose f holds over temperature each end would measure the corner's five choices, which we estimate at about 60 s less at tt.

The lock times moved with attempt 4, although every code up to hold release was the same: at N = 20 the first lock window after acquisition passed one window (128 ns) earlier, 3.0705 against 3.1985 µs, and at N = 24 2.9585 against 3.0945 µs. The others moved by 4 to 16 ns. The same N = 20 run at 3 ps steps took another path (the coarse search ended one band lower, and the fine choice needed a re-trim) and locked at 3.7425 µs, because the step moves the oscillator's frequency by several parts in 1e4 and the search's counts sit near their thresholds. So lock_us carries about half a microsecond of numerical spread, against its 1.15 µs of margin at tt.

The lock plot doc/plots/model_codes.png was written from the N = 20 folder of the tt run of the Results table by `python3 -m model.lock RUN/model/lock_n20 doc/plots/model_codes.png --title "Model, lock from reset at tt, N = 20"`. The coarse search at q = 31 lands about three bands above the final one (band 11 for band 8 at tt, N = 20), because f at q = 31 is about a fifth lower than at the calibrated code, and the fine choice at the final code moves it back.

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
| The model bench took 990 core-s at tt, against 600, in its first run on the second VCO | a session a band, the five lock runs side by side (each took about 25 % more core time than alone on the loaded machine) and every band measured at both temperature ends | one running session for the transients and one for the small-signal runs at each temperature, lock runs one after another |
| An ss run mixed the logic's margins | the logic's TRIM_MARGIN reset changed from 3 to 10 while the run was going, and the d_cosim library was rebuilt under it | the run was discarded and made again |
