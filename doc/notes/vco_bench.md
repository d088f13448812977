# vco bench

The vco bench (`signoff sim signoff/rungyro.toml vco --corner C`) measures the oscillator at one corner with the real bias block, the divide-by-2 and the output buffer on the tank, and the control at 0.45 V common mode behind the filter's R1. It runs one ngspice session at a time. The first three parts measure every band at the corner's own temperature, as described in the VCO design notes (section "The vco bench"). The fourth part takes the codes that calibration would find at 25 °C and runs them at −40 and 125 °C and at vdd ± 17.5 mV, which gives the drift figures below.

## Modules

The bench is split by job. Other benches and the model's adapter import its names from benches/vco_bench.py, which still offers every name it offered before the split.

| File | Contents |
|---|---|
| benches/vco_bench.py | the entry, the order of a corner's runs, the loop's preset and the temperature study |
| benches/vco_session.py | the deck, the bench's constants and device tables, the run folders and cost count (Bench) and one ngspice session (Run) |
| benches/vco_modes.py | vector fit of the tank impedance, its modes and the q_stop estimate |
| benches/vco_waves.py | figures read from waveforms: envelope, growth, tone, common-mode window, Vdsat, slope at the centre |
| benches/vco_checks.py | the runs of one band: q_stop search, V-to-I, band transient, start, confirm, power-up and low state |
| benches/vco_drift.py | the runs at the 25 °C codes and their figures |
| benches/vco_report.py | the figure lines of a corner |
| rungyro/vco_figures.py | figures that need no simulator: overlaps, steps, Kvco, drift, span, pushing and the fine-range budget |

## Figures at the 25 °C codes

Calibration finds the band and trim at power-up and then holds them, so what matters is how far f moves at those fixed codes. We call the used bands those whose calibrated centre (control at 0, trim q_stop + TRIM_MARGIN) lies nearest 4.0, 4.5, 5.0, 5.5 and 6.0 GHz at 25 °C, with the corner's own process, supply and res_scale.

At tt the corner's own runs are at 25 °C and give the codes and centres. At ss and ff a 25 °C copy of the deck first finds q_stop of the band nearest 5.0 GHz and runs it, which scales the corner's band map to 25 °C. The bands nearest the five targets and their neighbours then get their own q_stop search (starting from the corner's own q_stop, moved as the first band's was) and a run. If the measured centres put a target nearer a band that was not run, or whose neighbour was not run, a second pass runs the missing bands. Bands rise monotonically, so a band nearer its target than both neighbours is the nearest of all.

The runs at fixed codes are sessions in which the band and trim are switched while the tank runs. A session starts from the first band's en-low operating point at q = 31, like a band's own transient, and then takes each code in turn. After each switch it reads f over windows of four cycles until two windows agree within 5e-4 (2e-4 in the supply runs) and the swing is steady, and then holds the control at +0.12 and −0.12 V where Kvco is needed. One time step serves a whole session, so every f is corrected for the slowing of trapezoidal integration, (ωh)²/12, before runs at different steps are compared. A session checks that its highest f got 50 steps a cycle.

| Run | Temperature | Supply | What it reads |
|---|---|---|---|
| calibration | 25 °C | vdd | f at 0 and ±0.12 V for the used bands, f at 0 V for their neighbours |
| temperature ends | −40 and 125 °C | vdd | f at 0 and ±0.12 V for the used bands |
| supply | 25 °C | vdd + 17.5 mV, vdd − 17.5 mV | f at 0 V for the used bands, each session from its own operating point |

Where the corner's own temperature is an end (ss at 125 °C, ff at −40 °C), the corner's own band runs serve for every used band whose code there equals its 25 °C code.

The supply runs move the bias block, the VCO, the divide-by-2 and the buffer together, with the code and enable levels, while the control common mode stays at 0.45 V. In the 5 GHz band the supply of the VCO and its loads then returns to vdd while the bias block stays moved, which splits the pushing into the part through ib_vco and the part through the core. That return does not reach the bias block's slow pole: a step of the VCO's side alone settled within 2 ns, and f then moved by less than 3e-5 over 60 ns (scratch run, tt, band 9).

The fine-range budget takes, for each used band and side, the fine range (f at ±0.12 V against f at 0 V), and subtracts half the step to the neighbouring band on that side (the calibration offset), the span of f over −40, 25 and 125 °C, and the drift of a 35 mV supply move (pushing × 35 mV). The least of what is left is the row. The top and bottom bands have no offset on their outer side.

| Row | Figure | Limit |
|---|---|---|
| vco_temp_drift | temp_drift_pct: largest \|f(T) − f(25 °C)\| / f(25 °C) at −40 and 125 °C, worst used band | ≤ 2 % |
| vco_kvco_temp | kvco_temp_ratio: largest over least Kvco/f over the three temperatures, worst used band | ≤ 1.4 |
| vco_pushing | pushing_ratio: \|pushing\| over Kvco at 25 °C, worst used band | ≤ 1 |
| vco_fine_range_margin | fine_range_margin_pct: least fine range left, every used band and side | ≥ 1 % |

Each used band b also gets its code (code_q_bB), f, Kvco/f and swing at each temperature (temp_f_bB_m40_ghz and so on), the signed drift to each end, Kvco at 25 °C (kvco_cal_bB_ghz_per_v), pushing in GHz/V and as a ratio to Kvco, and every term of the budget (fine_range, fine_offset, fine_temp, fine_supply and fine_margin). The 5 GHz band's split is pushing_bias and pushing_core, and its f at the three temperatures with the fine range left is repeated as f_5ghz_* and fine_left_5ghz_pct for the datasheet.

### Why transients and separate operating points

The small-signal frequency at the calibrated code does not follow the oscillation over temperature. In a scratch run of the bench's deck (tt, band 9, q = 25) the main mode of the tank's .ac moved −2.0 % and +8.6 % from 25 °C to −40 and 125 °C, while the transient moved −6.1 % and +23.6 %, because the swing, and f with it, changes with temperature. Every drift figure therefore comes from transients, and no small-signal figure stands in.

The bias block's slowest pole with fast high has a time constant of 5.3 ns (a 17.5 mV step of the bias block's supply alone, tt, band 9: f settles as one pole). Holding each supply point for five of them would take 27 ns a point, so each supply point is a session from its own operating point. The bench's old supply step, held 1.5 ns, read 11.3 GHz/V in band 9 at tt where these runs give 16.9 GHz/V.

## Names the bench reads from the circuits

The drift runs read only outp and outn and drive the ports. The other parts read names inside the VCO and the divide-by-2, which must change together with the circuits:

| Where | Names |
|---|---|
| ports | bias: vdd vss pd fast ib_vco ib_cp vb_cml ib_buf; vco: vdd vss en outp outn vcp vcn band0..band3 trim0..trim4 ib_vco; div2: vdd vss inp inn outp outn vb_cml; cml2cmos: vdd vss inp inn out ib_buf |
| HEADROOM (.op Vds − Vdsat) | ntail, nptf_p, ncmc_p, ncm_t, nsfs_p, nsfs_n, nrts, nb0m, nb1m, nb2m, nb3m, npu_p, npair_p, npair_n, nppair_p, nppair_n, nmp_p, nmp_n, nmn_p, nmn_n, with their drain and source nets tail, ptail, comp_p, comp_n, cmt, gp_p, gp_n, von, p1, n2, p3, n4, inner_p, inner_n |
| SWING (Vds through the swing) | ntail, nptf_p, nsfs_p, nsfs_n, npair_p, npair_n, nppair_p, nppair_n, nmp_p, nmp_n, nmn_p, nmn_n |
| HALF (d margin from gm and gds) | nld_n, nlx_n, npair_n, nmp_n, nsf_n, nsfs_n, nppair_n, ncd_n, nmn_n, npu_n |
| V-to-I response | ntail (TAIL_DEVICE), its gate net n4 (TAIL_GATE) |
| saved waveforms, low-state guess | tail, ptail, gp_p, gp_n, comp_p, comp_n, inner_p, inner_n |
| divide-by-2 start state | xdiv.mp, xdiv.mn, xdiv.cp, xdiv.cn |

A block that joins the oscillator's supply path must sit on the deck's VCO supply (vdd) or on the bias block's own source (vdd_bias), and a new cell must be added to the bench's cell list.

## Cost

Core time of each part from the runs below (CPU time of the bench and of its ngspice sessions, `core_*_s`), on a machine with 5 to 10 runs on its 8 cores. Before this work the bench printed ngspice's own analysis time, which a reset clears, so it left out most small-signal runs; that count is still printed as ngspice_analysis_s.

| Part | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| small signal, every band | 91 | 60 | 192 |
| one transient a band | 209 | 199 | 268 |
| start, confirm, V-to-I, power-up, low state | 111 | 119 | 129 |
| calibration at 25 °C | 0 | 89 | 91 |
| temperature ends | 85 | 84 | 53 |
| supply | 57 | 55 | 62 |
| whole bench (core_s) | 553 | 606 | 796 |
| ngspice_analysis_s | 460 | 521 | 583 |

The drift parts add 142, 228 and 206 s. The supply step they replace cost about 20 s a corner. At tt the whole `signoff sim` took 555 s of CPU time against 434 s before (commit cbf0b6a, a quieter machine). At ff the small-signal part takes twice as long as at tt, because at −40 °C several operating points fail gmin and source stepping and go on to a transient operating point.

## Results

Command `signoff sim signoff/rungyro.toml vco --corner C --out build/signoff/vco_C_try3` at commit 350d951, with the circuits of commit cbf0b6a. f at the 25 °C codes, control at 0 V:

| Corner | Used bands | f at −40 / 25 / 125 °C in the 5 GHz band (GHz) | Drift to −40 / 125 °C (%) | Kvco/f at −40 / 25 / 125 °C (1/V) |
|---|---|---|---|---|
| tt | 4, 6, 8, 9, 11 | 4.705 / 5.010 / 6.218 (band 8) | −6.7 to −5.7 / +23.6 to +24.7 | 0.80 to 0.85 / 0.57 to 0.59 / 0.31 to 0.32 |
| ss | 8, 10, 12, 13, 15 | 4.766 / 5.122 / 6.299 (band 12) | −8.1 to −6.3 / +23.0 to +23.7 | 0.92 to 0.97 / 0.67 to 0.69 / 0.37 to 0.38 |
| ff | 1, 2, 4, 5, 7 | 4.860 / 5.097 / 6.258 (band 4) | −5.1 to −4.6 / +22.4 to +23.7 | 0.69 to 0.71 / 0.48 to 0.49 / 0.26 to 0.27 |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| temp_drift_pct | 24.7 (band 4) | 23.7 (band 15) | 23.7 (band 1) | ≤ 2 |
| kvco_temp_ratio | 2.71 (band 4) | 2.58 (band 8) | 2.67 (band 1) | ≤ 1.4 |
| pushing_ratio | 5.65 (band 4) | 4.75 (band 8) | 6.84 (band 1) | ≤ 1 |
| pushing of the 5 GHz band (GHz/V) | 15.98 | 16.15 | 16.58 | |
| part through ib_vco (GHz/V, ratio to Kvco) | 3.53, 1.22 | 4.31, 1.23 | 3.18, 1.28 | |
| part through the core (GHz/V, ratio to Kvco) | 12.45, 4.30 | 11.84, 3.37 | 13.40, 5.38 | |
| fine_range_margin_pct | −39.0 (band 4) | −37.2 (band 13) | −38.3 (band 1) | ≥ 1 |

The fine-range budget of the 5 GHz band, in % of f (low side / high side):

| Term | tt, band 8 | ss, band 12 | ff, band 4 |
|---|---|---|---|
| fine range | 6.58 / 7.30 | 8.02 / 8.45 | 5.47 / 6.25 |
| calibration offset | 2.59 / 3.78 | 3.50 / 2.31 | 3.63 / 3.59 |
| temperature span | 30.2 | 29.9 | 27.4 |
| 35 mV of supply | 11.2 | 11.0 | 11.4 |
| left | −37.4 / −37.8 | −36.4 / −34.8 | −37.0 / −36.2 |

The swing at the 25 °C codes stays at 159 mVpp or more at both ends (band 4 at −40 °C, tt, is the least). At ss q_stop at 25 °C lies 5 to 6 codes below the corner's own (125 °C) q_stop in the used bands, so the 125 °C runs are separate; at ff band 7's code moved by one between −40 and 25 °C.

## Failures met

- The bench's core_s summed ngspice's reported analysis time, which the reset before every small-signal analysis clears. It left out about 90 s of 553 at tt. The bench now prints the CPU time of itself and its sessions, part by part.
- The supply step in each band's transient was held 1.5 ns, against the bias block's 5.3 ns pole, and read pushing about a third low. It was removed, and pushing comes from the supply runs.
- A session that switches codes while the tank runs agrees with a band's own run, after the step correction, within 2e-4 of f and 1.1 % of Kvco/f (bands 4, 6, 8, 9 and 11 at tt, scratch run).
- Scaling the band map from the 5 GHz band put one target one band off, 5.5 GHz at ss and 6.0 GHz at ff, because the drift differs from band to band. The second pass runs the missing band.
- Moving the bias block onto its own supply source changed the corner's other figures in the sixth digit (0.2e-3 in the slowest decay rate), from the solver's new matrix order.
