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

Every row of the specification, with the figure of the last whole sign-off
run (`bash .ci/run`, the configuration signoff/rungyro.toml) at each corner.
"Pending" rows stand on signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low (vco.fmin_ghz) | ≤ 3.9 GHz | not printed (bands 0 to 4 fail) | not printed | 4.25 | pending |
| range_high (vco.fmax_ghz) | ≥ 6.2 GHz | 7.14 | 5.18 | 9.43 | pending |
| band_overlap (vco.overlap_pct) | ≥ 10 % | not printed | not printed | not printed | pending |
| lock_typical (loop.locked_cycles) | ≥ 8 cycles | 15 | – | – | met |
| lock_corners (loop.locked_cycles) | ≥ 8 cycles | 15 | 0 | no value (fb not steady by 80 ns) | pending |
| reference_spur (loop.spur_dbc) | ≤ −32 dBc | −60.2 | not read | not read | pending |
| power (loop.power_mw) | ≤ 13 mW at tt | 1.35 mW | – | – | met |
| power_stretch | ≤ 9 mW at tt | 1.35 mW | – | – | stretch, printed |
| phase_margin, bandwidth_low, bandwidth_high (model) | ≥ 45°, 5 to 25 MHz | | | | pending: model not built |
| lock_time (model) | ≤ 5 µs | | | | pending: model and logic not built |
| random_jitter (model estimate, ss) | ≤ 5 ps | | | | pending: noise estimate not built |
| duty_low, duty_high (buffer bench, 30 seeds) | 46 to 54 % | | | | pending: mismatch bench not built |
| model_peak_error, model_settling | ≤ 20 % | | | | pending: model not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routing | | | | | pending: logic not built |

The vco bench exits non-zero at every corner because some bands latch at
start-up or do not start within 30 ns; the figures above are what it
printed. The transistor loop locks at tt only so far: at ss and ff the
band chosen by the trim search runs about two bands away from where the
real bias block puts it.

Every figure is from a schematic simulation in ngspice on the kit's
predictive models (nothing is drawn). The datasheet (doc/datasheet.rst) gives
the block figures, the simulation cost and the CI time, each with the run that
made it.

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, ngspice and the sign-off
tool installed, these two commands do all the set-up they need.

Run the main job, the whole transistor loop at tt through a 100 ps phase
step (about 50 minutes on one core), which writes
doc/plots/lock_tt.png:

```
bash .ci/setup && make lock-tt PYTHON=build/venv/bin/python
```

Run the tests, exactly what CI runs (build, pytest, the whole sign-off, the
pending list and the verdict):

```
bash .ci/run
```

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
| benches/ | ngspice testbenches of each block, the `vco` and `loop` bench scripts, the divider-chain run, and the behavioural stand-ins used while closing the loop |
| rungyro/ | Python: corner headers, the ngspice runner, the measurements |
| tests/ | pytest tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Tools

ngspice 45 with OSDI, the ASAP7 kit's BSIM-CMG models, Python 3 with NumPy,
Matplotlib and pytest (installed by .ci/setup into build/venv), GNU make and
the `signoff` command.
