# rungyro

rungyro is a 4.0 to 6.0 GHz sampling-clock PLL for a time-interleaved ADC,
built on ASAP7 LVT FinFETs at 0.7 V from a 250 MHz reference. It is an
integer-N charge-pump loop with N = 16 to 24 in steps of 2. Its oscillator is
a differential gyrator-C active-inductor resonator, so the clock needs no
coil: the loop tunes the resonator's transconductance, a 4-bit band code
centres it at each corner, and a 5-bit triode loss trim sets its negative
conductance just past the Routh-Hurwitz start-up limit. It is delivered as
hand-written SPICE subcircuits with their testbenches, for a converter team
to place in its own chip.

```
 ref ──► PFD ──up/dn──► CP (diff, CMFB, hold) ──► filter (diff) ──► V-to-I ──► VCO core ──┬──► output buffer ──► clk_out (10 fF)
          ▲                                                     band[3:0] ─┘   trim[4:0]  │
          │ fb                                                                            ▼
          └──── TSPC counter ÷M (8..12) ◄── CML-to-CMOS ◄── CML ÷2 ◄──────────────────────┘
 bias with start-up ──► ib_vco (RC filtered), ib_cp, vb_cml, ib_buf
```

## Results

The main rows of the specification at each corner, from the last whole
sign-off run (`bash .ci/run` on a fresh clone of commit 8b71b74, 49
minutes on 8 cores and 198 core-minutes for the whole of CI, faults,
build and tests included). The datasheet (doc/datasheet.rst) gives every
row, generated from that run, with its status. "Pending" rows stand on
signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low (vco.fmin_ghz) | ≤ 3.9 GHz | 2.80 | 2.41 | 2.91 | met |
| range_high (vco.fmax_ghz) | ≥ 6.2 GHz | 9.52 | 7.51 | 11.9 | met |
| band_overlap (vco.overlap_pct) | ≥ 10 % | 70.7 | 61.6 | 74.0 | met |
| lock_typical, lock_corners (loop.locked_cycles) | ≥ 8 cycles | 17 | 17 | 17 | met |
| reference_spur (loop.spur_dbc, at clk_out) | ≤ −32 dBc | −57.1 | −57.0 | −53.9 | met |
| power (loop.power_mw) | ≤ 13 mW at tt | 2.05 | – | – | met |
| power_stretch | ≤ 9 mW at tt | 2.05 | – | – | stretch, met |
| phase_margin (model.pm_deg) | ≥ 45° | 53.3 | 50.1 | 56.7 | met |
| bandwidth_low (model.bw_min_mhz) | ≥ 5 MHz | 6.13 | 5.25 | 7.43 | met |
| bandwidth_high (model.bw_max_mhz) | ≤ 25 MHz | 13.9 | 8.63 | 23.1 | met |
| lock_time (model.lock_us, worst of five ratios) | ≤ 5 µs | 3.73 | 3.69 | 3.50 | met |
| model_peak_error (loop) | ≤ 20 % | 7.6 | 5.9 | 5.2 | met |
| model_settling (loop) | ≤ 20 % | 0.0 | 7.2 | 2.0 | met |
| vco_temp_drift (f at fixed codes, −40 to 125 °C) | ≤ 2 % | 1.23 | 1.75 | 2.91 | pending at ff |
| vco_pushing (over Kvco) | ≤ 1 | 0.60 | 0.93 | 0.74 | met |
| model_loop_gain_temp (Icp × Kvco over temperature) | ≤ 1.5 | 1.13 | 1.09 | 1.21 | met |
| logic_bench, logic_reset | 0 | 0, 0 | – | – | met |
| random_jitter (model estimate, ss) | ≤ 5 ps | | | | pending: estimate not built |
| duty_low, duty_high (buffer bench, 30 seeds) | 46 to 54 % | | | | pending: mismatch bench not built |
| flow_setup, flow_hold, flow_routing | | | | | pending: flow not run |

The loop locks on transistors at every corner from codes found by the
VCO bench's own band search on the real bias block, and holds lock through
a 100 ps phase step. f at fixed codes holds within 1.23 % at tt and 1.75 %
at ss from −40 to 125 °C, and supply pushing is 0.49 to 0.93 times Kvco, so
a calibration made at one temperature end holds at the other in every case
but one (N = 24 at ss, calibrated cold). The weak points are at ff, where
band 1 drifts 2.9 % at 125 °C and one band step is 10.2 %, and in the loop
filter, which went back up to 8.85 pF when Kvco/f doubled with the
oscillator's temperature law. Each stands on the pending list with its
attempts.

Every figure is from a schematic simulation in ngspice on the kit's
predictive models (nothing is drawn).

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, ngspice and the sign-off
tool installed, these two commands do all the set-up they need.

Run the main job, the whole transistor loop at tt through a 100 ps phase
step, which writes doc/plots/lock_tt.png. On a fresh clone of commit 6291f0b
with an empty HOME it took 1209 s and 20.2 core-minutes, set-up and build
included (`make -j3 loop-full` runs tt, ss and ff):

```
bash .ci/setup && make lock-tt PYTHON=build/venv/bin/python
```

The Makefile puts build/venv/bin first on PATH, so the benches that signoff
starts run on the venv's Python. The lock, test and sign-off targets build
the model's oscillator library (build/model/vco.osdi) and the logic's d_cosim
library (build/cosim/rungyro_cosim.so) whenever one is missing or older than
its sources, and a loop bench started by hand stops at once on a stale
oscillator library.

Run the tests, exactly what CI runs (build, pytest, the whole sign-off, the
pending list and the verdict):

```
bash .ci/run
```

`make area` writes the area estimate of each block from circuits/*.sp to
doc/area.rst, the datasheet's table. `python benches/results_table.py RUN
--label TEXT` writes the datasheet's table of every row from a whole sign-
off run's folder (build/signoff/rungyro/spec), and `--vco bands` or `--vco
drift` the tables of the vco bench's bands from the same run.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It
runs the project's benches at the tt, ss and ff corners and holds every
figure to the specification's limits, which are copied unchanged into
signoff/rungyro.limits.toml. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level rungyro.sp |
| benches/ | ngspice testbenches of each block, the `vco`, `loop`, `model`, `logic` and `cp_mismatch` bench scripts and the divider-chain run |
| model/ | the behavioural model: Verilog-A oscillator, XSPICE dividers and PFD, its fit, loop.py and the comparison with the transistors |
| rtl/, tb/ | the calibration logic in SystemVerilog and its testbenches |
| rungyro/ | Python: the ngspice driver and the measurements |
| tests/ | pytest tests of the measurements, the model and the benches, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Tools

ngspice 45 with OSDI and XSPICE d_cosim, the ASAP7 kit's BSIM-CMG models,
OpenVAF (the model's oscillator), Verilator and Icarus Verilog (the logic and
its testbenches), Yosys (synthesis check), Python 3 with NumPy, Matplotlib
and pytest (installed by .ci/setup into build/venv), GNU make and the
`signoff` command.
