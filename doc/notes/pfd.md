# Phase-frequency detector

The PFD is the usual tri-state detector: `up` is set by a rising edge of `ref`, `dn` by a rising edge of `fb`, and both are cleared together once both are high. A D flip-flop with its input tied high only has to remember that an edge came, so we replaced each flop by a two-node dynamic edge stage. The reset is a NAND of the two sides followed by an RC delay and an inverter. A delay-and-sample flip-flop gives the `wide` flag for lock detection. The block has 56 transistors and two resistors, and every net carries its own 0.15 fF wire load.

## Edge stage

On the ref side, `up_y` is pulled high through a PMOS while `ref` is low, and `up_n` is the inverted state. When `ref` rises with `up_y` high, the stacked NMOS pair pulls `up_n` low and `up` rises. The reset pulls `up_y` low, which turns on the PMOS that returns `up_n` high and opens the stack. `up_y` then stays low until `ref` falls again, so a `ref` that is still high cannot set `up` a second time. The fb side is the same circuit driven by `fb`.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 250 MHz reference, CMOS levels |
| fb | in | counter output, the rising edge is used |
| up, upb | out | pump up switch pair, high and low while ref leads |
| dn, dnb | out | pump down switch pair, high and low while fb leads |
| wide | out | high when the up or dn pulse that just ended lasted longer than the delay line (Tref/16, 250 ps, at tt); changes when a pulse ends and holds until the next one ends |

`upb` is taken from `up_n` through two inverters and `up` through one. The first of the two (`up_p`) is sized to switch fast, so `upb` lags `up` by only 6 to 10 ps, and it also feeds the reset NAND, which keeps that load off the pump lines. The sides are identical, so `up` and `dn` have the same delay from their inputs.

## Reset pulse

At zero phase offset both outputs are high for the reset time, which keeps the pump out of its dead zone. The reset path is the NAND of `up_p` and `dn_p`, a 26 kΩ resistor (times res_scale) into the gate of an inverter with 8 fins on each side, and the reset NMOS in each edge stage. A chain of gates alone spreads almost two to one between ff and ss, which leaves no room inside 40 to 80 ps. Most of the delay now comes from the resistor and the inverter's gate capacitance, which spread much less over the corners than gate delays. The result is 47.1 to 64.1 ps. The inverter is large so that its gate, rather than the wire load on that node, sets the RC.

When the reset arrives while `ref` is already low (ref leads by more than half a period), the reset NMOS must overpower the precharge PMOS on `up_y`. It has twice the fins, and the 2.5 ns case of the testbench covers it. In that case `up` ends about 3 ps later than it does with `ref` high, which only affects acquisition.

An input edge that arrives while the reset is active is lost, as in every tri-state PFD. This is what limits the detector near a phase error of one full period.

## Wide flag

Loss of lock by counting alone needs a count error of 2 in a 32-cycle window, so a loop whose control has saturated a few percent off frequency could keep lock high. `wide` lets the logic drop lock when the PFD pulses stay long for several cycles in a row.

`any` is the OR of `up_p` and `dn_p` (a NOR on one-fin gates and an inverter), so the only extra load on the pump lines' drivers is two one-fin gates on `up_p` and `dn_p`. `any` goes through 250 kΩ (times res_scale) into the gate of an 8 + 8 fin inverter and a second inverter, which gives `late`. A static master-slave flip-flop of transmission gates samples `late` on the falling edge of `any`, that is when the pulse ends, and holds it until the next pulse ends. In lock the pulses last only the reset time, so `wide` stays low. The logic should sample `wide` on ref_clk away from the end of a pulse: it changes one reset time after the later of the two edges.

## Dynamic nodes

`up_y` and `up_n` hold their state on node capacitance: `up_y` while `ref` is high, and `up_n` between a `ref` edge and the reset. Both hold for at most one reference period (4 ns). The 2.5 ns case runs through the whole low half of `ref` with `up` set and shows no loss of state at ss (125 °C), where the leakage is highest.

## Results

Command: `signoff sim signoff/rungyro.toml pfd --corner <corner>` (the figures in the table below are from the earlier block without `wide`, by the project's former runner; the new runs are in the second table). `ref` and `fb` are 250 MHz pulses with 20 ps edges behind 300 Ω, each with 1 fF of wire, and every output drives 1 fF of pump switch gate plus 1 fF of wire. The third reference edge is measured. A positive offset means that `ref` leads. Power is the PFD's own supply current times vdd at zero offset.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset pulse, up and dn overlap at zero offset (ps) | 53.7 | 64.1 | 47.1 |
| up, dn width at +100 ps (ps) | 154.0, 54.1 | 164.4, 64.3 | 147.3, 47.3 |
| up, dn width at −100 ps (ps) | 52.8, 152.9 | 62.5, 162.7 | 46.4, 146.4 |
| up − dn at +100 ps, 0, −100 ps (ps) | 99.99, −0.01, −100.03 | 100.12, −0.01, −100.19 | 99.99, −0.01, −100.01 |
| up − dn at +2.5 ns (ps) | 2503.4 | 2503.2 | 2503.1 |
| ref to up delay (ps) | 20.8 | 26.7 | 16.4 |
| up to upb lag (ps) | 7.4 | 9.6 | 6.0 |
| power (µW) | 2.09 | 1.94 | 2.45 |

The gain (up − dn over the offset) is 1.000 within 0.2 % in every case, with the right sign.

### With the wide flag

`signoff sim signoff/rungyro.toml pfd --corner C`. The wide cases set the phase offset to the pulse width wanted less the reset width of the same run, on the up side (ref leads) and the dn side (fb leads), and read `wide` after the second pulse. The threshold is the up pulse width where `wide` turns on, by eight steps of bisection between 100 and 400 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset pulse (ps) | 54.7 | 65.4 | 47.7 |
| ref to up delay (ps) | 20.7 | 26.7 | 16.3 |
| wide after 100 ps pulses, up and dn | 0, 0 | 0, 0 | 0, 0 |
| wide after 400 ps pulses, up and dn | 1, 1 | 1, 1 | 1, 1 |
| wide threshold (ps) | 229.8 | 249.7 | 214.5 |
| power (µW) | 2.27 | 2.16 | 2.65 |
| core time of the run (s) | 60 | 54 | 66 |

Against the block without `wide`, the reset pulse moved by +1.0, +1.3 and +0.6 ps and the ref-to-up delay by −0.1, 0 and −0.1 ps at tt, ss and ff. A rerun of the same command on the unchanged block gave the same figures (reset 54.7, 65.4 and 47.7 ps, threshold 229.8, 249.7 and 214.5 ps).

### At the crossings

`signoff sim -j 2 signoff/rungyro.toml pfd --corner ss --at temp=-40` and `signoff sim -j 2 signoff/rungyro.toml pfd --corner ff --at temp=125 --at vdd=0.665`.

| Figure | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|
| reset pulse (ps, limits 40 and 80) | 59.4 | 53.5 |
| ref to up delay (ps) | 24.4 | 19.1 |
| up to upb lag (ps) | 9.8 | 8.5 |
| up − dn at +100 ps, 0, −100 ps (ps) | 100.01, −0.002, −100.06 | 99.99, −0.005, −100.03 |
| up − dn at +2.5 ns (ps) | 2503.8 | 2503.2 |
| wide after 100 ps and 400 ps pulses | 0, 1 | 0, 1 |
| wide threshold (ps) | 244.1 | 218.9 |
| power (µW) | 1.80 | 2.59 |

The block works at both crossings, with the reset pulse well inside 40 to 80 ps and the gain (up − dn over the offset) 1.000 within 0.2 %.

The pump now drives its rail switches from its own inverters, so each PFD output sees one or two fins of gate in the pump. The bench keeps its 1 fF per output for that gate, which is more than the pump now presents.

## Design notes

- The first version delayed the reset with a NOR and two inverters. Its reset pulse was 63.9 ps at tt, 89.5 ps at ss and 46.7 ps at ff, so ss missed 80 ps and no single sizing met both ends. The RC delay described above fixed it.
- With a 56 kΩ resistor into a 4-fin inverter, the reset pulse was 57.9, 68.4 and 50.7 ps at tt, ss and ff, but 88.9 ps at ss with every wire load doubled (`--wire-scale 2`). The 8-fin inverter with 26 kΩ gives 79.2 ps there, and 65.2 and 55.8 ps at tt and ff with doubled wires.
- alterparam takes no computed vector in the bench, and every tran starts a new plot that hides the vectors of the last one, so the wide cases pass their values through variables.
- In the first version `upb` came from `up` through one inverter that also drove the reset gate. It lagged `up` by 18 ps at tt and 26 ps at ss. The separate fast inverter brought that down to 7.5 ps at tt.
