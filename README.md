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

RESULTS_TABLE

Every figure is from a schematic simulation in ngspice on the kit's
predictive models (nothing is drawn). The datasheet (doc/datasheet.rst) gives
the block figures, the simulation cost and the CI time, each with the run that
made it.

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, ngspice and the sign-off
tool installed, these two commands do all the set-up they need.

Run the main job, the transistor lock at tt (about RUN_MINUTES minutes), which
writes doc/plots/lock_tt.png:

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
| benches/ | ngspice testbenches of each block, the `vco` and `loop` bench scripts, and the behavioural stand-ins used while closing the loop |
| rungyro/ | Python: corner headers, the ngspice runner, the measurements |
| tests/ | pytest tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Tools

ngspice 45 with OSDI, the ASAP7 kit's BSIM-CMG models, Python 3 with NumPy,
Matplotlib and pytest (installed by .ci/setup into build/venv), GNU make and
the `signoff` command.
