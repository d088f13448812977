# div2: CML divide-by-2

The divider is a static CML master-slave loop behind a clock preamplifier. The tank drives the preamplifier through 20 fF coupling capacitors, and the preamplifier gates are biased through 50 kΩ from its own output common mode. The preamplifier is an NMOS pair with 1.1 kΩ loads and a weak cross-coupled pair across its outputs, which makes it a limiting stage with about 5 mV of hysteresis. Its outputs clock two symmetric CML latches (2.5 kΩ loads, 0.3 V swing). The slave outputs are the block outputs, and they feed the master crossed, which gives the division. All tails run at 2.5 µA per fin from a local mirror of vb_cml.

| Port | Direction | Notes |
|---|---|---|
| inp, inn | in | VCO tank, AC-coupled, 100 mVpp differential or more, any common mode |
| outp, outn | out | 0.3 V swing below vdd at tt (0.2 V at ss and −40 °C), to the feedback converter |
| vb_cml | in | gate of the bias block's NMOS diode (5 µA per fin) |

| Branch | Fins | Current at tt |
|---|---|---|
| local bias (vb_cml mirror and 8-fin diode) | 4 + 4 + 4 + 8 | 20 µA |
| preamplifier input pair, tail | 40 + 40, 80 | 200 µA |
| preamplifier cross-coupled pair, tail | 28 + 28, 56 | 140 µA |
| each latch: tail, clock pair, data pair, cross pair | 48, 36 + 36, 24 + 24, 24 + 24 | 120 µA |

Note that every current follows vb_cml, which the constant-gm bias block makes proportional to absolute temperature. At ss and −40 °C the bench sees 0.65 times the tt current and at ff, 125 °C and 0.665 V 1.5 times, so swings and hysteresis scale the same way.

## Headroom

At 0.665 V the stack of a CML latch (load, data pair, clock pair, tail) leaves little room, and the plan asks for Vds − Vdsat ≥ 30 mV on every tail. Three choices make room:

- The preamplifier is AC-coupled, so its gates sit at its own output common mode (about vdd − 0.2 V) whatever the tank common mode is. With the gates on the tank at 0.42 V the preamplifier tail had −50 mV of margin at ss.
- The tails run at 2.5 µA per fin instead of the 5 µA per fin of vb_cml, which lowers Vdsat by about 25 mV.
- The clock at the latches swings fully, so the conducting clock device is a switch, and the latch tail sits one switch drop below the data pair's source. The latch swing is 0.3 V, which keeps the latch common mode, and with it that source, high.

The bench prints the least margin of each tail over every test frequency (preamp_tail_margin_mv, which includes the cross-coupled pair's tail, master_tail_margin_mv, slave_tail_margin_mv).

## Stopped tank

A CML loop with a balanced, static clock rings by itself, because both clock devices carry half of each tail and the two latches form a two-stage ring. With the tank stopped the AC-coupled preamplifier input is exactly balanced, so the preamplifier must not pass a balanced clock on.

The cross-coupled pair in the preamplifier does that. With zero input the preamplifier rests latched in one state, with 100 to 170 mV between its outputs, so one latch is fully transparent and the other fully holding, and the loop cannot ring. A tank signal above the hysteresis flips it every half cycle. The hysteresis is symmetric, so it delays both clock edges alike and the divided output stays at 50 % duty.

We tried two other ways first. A 4 : 1 fin ratio in every clock pair (hold side wider) held the loop with 0.48 V latch swing, but only while the clock devices stayed saturated at the balanced point, and at 0.665 V they did not once the tails had their headroom: at ff, 125 °C and 0.665 V the hold device had 23 mV across it, the split fell to 70 : 30 and the loop ran at 3.3 GHz with no input. A weaker cross-coupled pair in the preamplifier (16 fins at 80 µA) was not bistable at ss, and the latches' kickback kept its outputs near balance, so the loop rang again. A stronger one (40 fins at 200 µA, 17 mV of hysteresis) held, but at ff, 125 °C and 0.665 V a 100 mVpp clock at 12 GHz could no longer flip it.

## Results

Command: `signoff sim signoff/rungyro.toml div2 --corner C`, with `--at temp=-40` for ss at −40 °C and `--at temp=125 --at vdd=0.665` for ff at 125 °C and 0.665 V. The bench drives 100 mVpp differential at 0.42 V behind 75 Ω a side with 2 fF of wire, feeds the divider and the feedback converter from the real bias block, and loads the divider with the feedback converter and 1 fF of wire a side. fmax is the highest test frequency (3, 5, 8, 10, 12, 14, 16 GHz) below which every point divides by exactly 2; the bench stops at 16 GHz. The stopped clock is 3 GHz dying out within 1 ns, then 5 ns counted.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| fmax (GHz, limit ≥ 11) | 16 | 16 | 16 | 16 | 16 |
| output swing at 10 GHz in (Vpp differential) | 0.55 | 0.57 | 0.51 | 0.40 | 0.64 |
| preamplifier tail margin (mV) | 124 | 45.9 | 194 | 145 | 49.5 |
| master tail margin (mV) | 143 | 59.3 | 214 | 158 | 63.9 |
| slave tail margin (mV) | 142 | 60.1 | 214 | 158 | 63.3 |
| power at 5 GHz in (mW, limit 0.8 at tt) | 0.423 | 0.400 | 0.463 | 0.252 | 0.581 |
| divider toggles, zero input | 0 | 0 | 0 | 0 | 0 |
| div_clk edges, zero input | 0 | 0 | 0 | 0 | 0 |
| core time of the bench (s) | 24 | 27 | 27 | 39 | 58 |

The core time is ngspice's total analysis time from the run log. It moves by more than a factor of two with the load of the machine: an earlier run of this deck, with the converter at half its width as load, took 21 to 27 s at every corner on a quieter machine.

## Input sensitivity

The rows hold the divider to 100 mVpp. With the same bench deck run outside the sign-off at smaller amplitudes (a scratch copy, not a row), 75 mVpp divided every test point up to 14 GHz at ss and up to 16 GHz at ff, 125 °C and 0.665 V. At 50 mVpp it failed at every frequency at ss, divided up to 8 GHz at ff, 125 °C and 0.665 V, and to 14 and 16 GHz at tt and at ss, −40 °C. The VCO is held to 150 mVpp or more, so the margin on amplitude is about 1.5 to 2 at the slow corner.

## Load on the tank

The divider loads each tank node with about 1.6 fF of gate through 20 fF. The cml2cmos bench puts the divider, its converter and the output buffer on a tank at rest and shows that together they add a positive conductance at every frequency from 10 MHz to 50 GHz (see the cml2cmos notes).
