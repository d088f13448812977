# VCO design notes

## Working point for the loop

At tt, band 9 with trim q = 19 and vcp = vcn = 0.45 V runs at 5.12 GHz (loop_preset in benches/vco_bench.py, tt, q_stop = 16). 5.0 GHz then lies near vcp - vcn = -0.03 V. At that trim the amplitude is small (97 mVpp at the centre, 30 mVpp at the bottom of the control), so for a first loop run q = 31 in band 9 or 10 is the safer choice. At q = 31 and the centre of the control, band 9 runs at 4.87 GHz with 181 mVpp and band 10 at 5.17 GHz with 197 mVpp (trial runs b9_q31 and b10_q31 of the vco bench, tt), so 5.0 GHz at q = 31 lies between them. The loop bench can also call `loop_preset(folder, header, netlist, 5e9)` at each corner, which repeats that search.

## Topology

The core is the third-order complementary active inductor of "Design of a Phase Locked Loop with a new VCO topology through an active inductor" (sections 2.3 and 2.4), used as a two-integrator loop. Each integrator is a transconductor into a capacitive node. The loop has two parallel paths from the tank (outp, outn) back to the tank.

- NMOS path: the NMOS pair (gates on the tank) drives the inner nodes, loaded by PMOS diodes and cross-coupled PMOS devices. A PMOS merging device with its gate on each inner node drives the opposite tank node.
- PMOS path: the PMOS pair, AC-coupled from the tank with its own gate bias (pbias, about 0.2 V from a divider), drives the comp nodes, loaded by NMOS diodes and cross-coupled NMOS devices. An NMOS merging device drives the opposite tank node.

Both paths invert twice and cross over to the other side, so the tank sees an inductive branch with L of about C_inner/(gm_pair gm_merge). The cross-coupled PMOS loads are about twice the diode loads, so the inner nodes carry a negative conductance. The trim adds positive conductance across them, and oscillation starts where the Routh-Hurwitz limit ad = bc is crossed.

The tank common mode is set by a sense device (1 fin) on the resistive midpoint of the tank, which sets the PMOS tail current through a 2 : 40 mirror (2 : 100 in bands 8 to 15). More PMOS tail current raises the comp nodes and the NMOS merging current, which pulls the tank down. The upper bands need about twice the PMOS tail for the same sense current, which is why the second tail device is switched in by band3.

The capacitors are NMOS devices held off with source and drain at vdd. Their capacitance (about 0.023 fF a fin) is flat over the node swing and does not move with cap_scale. Ideal capacitors scaled by cap_scale would make f go as 1/(res_scale cap_scale), which at ss and ff moves f by -24 % and +38 %, and no 2.55 : 1 band plan can cover that.

## Bias, V-to-I and bands

| Branch | Devices | Current at tt |
|---|---|---|
| ib_vco mirror into ref_p | Nref_ib, 4 fins | 20 uA |
| V-to-I | Nvtoi_p, Nvtoi_n, 2 fins each, 20k x res_scale in the source | equal at the centre, so they cancel in ref |
| reference diode | Nref_d, 16 fins | 20 uA plus vcp current less vcn current |
| band legs | base 44 fins, 15 thermometer legs of 5 to 24 fins, 1.25 uA a fin | 55 to 290 uA |
| band to tail | PMOS 64 : 32, NMOS 32 : 224 | tail = 3.5 x band current |

The V-to-I moves the reference current that every leg mirrors, so its range scales with the band current and Kvco/f stays the same in every band. Its resistors follow res_scale like the constant-gm bias current does.

The band code is decoded by transistors. Legs 0 to 7 are switched in their drains by parallel NMOS switches (an OR of band bits and product terms). Legs 8 to 14 take their gate from a rail that follows the reference only while band3 is high, and their drain switches give the rest of the product. The product terms (band1 band0, band2 band1, band2 band1 band0, band2 (band1 + band0)) are four static gates with inverters.

The legs follow I0 rho^b with rho = 1.117, from a small-signal AC sweep in which f went as I^0.56. The large-signal steps differ from that (see the figures below).

## Trim and enable

The trim is a binary PMOS triode array across the inner nodes. A device conducts while its bit is low, so the loss is (31 - q) gu and q = 31 has the most negative conductance. The unit is a stack of eight 1-fin devices in series, bit 1 a stack of four, bit 2 a stack of two, bit 3 one fin and bit 4 two fins. With single fins as the unit, one code was worth about half of the core's excess and q_stop came out at 29 or 30.

When en is low the reference switch opens, the reference and tail gates are pulled to vss, the PMOS mirrors (including the PMOS tail gate) are pulled to vdd, the sense device is switched off and the gate divider loses its supply. NMOS pair device Npair_p is 2 fins wider than Npair_n, and that imbalance starts the tank when en rises. At q = 31 the tank reaches its full amplitude 2 to 3 ns after en rises in bands 4 to 12 (scratch runs of the vco_tb deck, tt), and band 0 and band 15 were still growing after 5 ns.

q_stop is the highest trim code at which the tank does not sustain oscillation with the control at the centre. The bench starts every run at q = 31 and switches the low trim bits to the code under test 3 ns after en rises. Sustained means that, from 1.2 ns after the switch to the end of the run (7 ns), the peak-to-peak of vd in the last third is larger than in the first, or is at least 20 mVpp and not below 0.9 of it. The calibrated code is q = min(31, q_stop + 3). In the loop the same rule reads: the trim lowers q until the divider stops counting, then steps back by 3.

Device count: 143 transistors (limit 160).

## The vco bench

benches/vco_bench.py uses an oscillating start. Every run begins at q = 31 from en, which brings the tank to its amplitude within 3 ns, and the trim bits that are low in the code under test fall at 3 ns. The trim bisection judges the envelope after the switch, and the three control runs (vcp - vcn = -0.12, 0 and +0.12 V at the calibrated q) measure f and amplitude over the last 2 ns of a 7 ns run. The real divide-by-2 and output buffer load the tank, with their own bias diodes (20 uA into 4 fins and 10 uA into 2 fins, scaled by 1/res_scale). The tail margin figure is a proxy: the smaller of the NMOS tail Vds and the PMOS tail Vds, averaged over the last 2 ns at the centre of the control.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| Core with device capacitance only rang at 36 to 63 GHz and did not oscillate | gm/C of bare ASAP7 devices is far above 5 GHz | flat off-state NMOS capacitors, 4000 fins on tank and inner nodes, 2000 on comp nodes |
| Tank latched with 80 mV of offset | the comp nodes had negative conductance, but the PMOS path is AC-coupled, so nothing holds them at DC | comp loads equal diode and cross-coupled sizes |
| Tank CM at 0.52 to 0.65 V | the PMOS tail ran out of headroom | sense device density set for 0.42 V, PMOS tail 60 fins |
| Slow mode at a few hundred MHz, tank stuck off-centre | the PMOS-path coupling corner (20 fF, 20k) was near the loop's own slow pole | 6 fF and 500k, later 60k (next row) |
| Inner nodes latched with cross-coupled loads at 3x the diode | the pair's whole tail current can't flip a latch whose cross devices carry more than the tail | cross-coupled at about 2x |
| .ic kick on the tank or inner nodes gave a latched start | the operating point solved with the forced node leaves the inner latch set and the coupling caps charged | start from en and the built-in imbalance |
| Inner nodes near 0.24 V at high current, NMOS pair in triode | PMOS loads too dense | 44 + 88 fins of load per side |
| Amplitude grew and collapsed every 4 to 7 ns, and some bands never built up (16 ns runs) | squegging: the PMOS-pair gate bias (500k with about 10 fF) followed the swing too slowly, so the bias point swung at 140 to 250 MHz | gate resistors 60k (corner near 400 MHz); the tank then settles in 2 to 3 ns |
| With the real divider and buffer on the tank, band 8 fell from 180 to 97 mVpp | the output buffer's self-biased input loads the tank far more than the 1 fF assumed | cross-coupled loads 92 fins, with 60k gate resistors (80 fins and 500k before) |
| Bands 12 to 15 did not oscillate, tank CM at 0.46 to 0.52 V | the sense device needs more current to run a larger PMOS tail, so CM climbed with the band current | a second PMOS tail device switched in by band3 |
| Tank stuck at 0.1 V after en with a wider PMOS tail | the PMOS tail gate floated while en was low, the comp nodes held the NMOS merge on, and the NMOS pair never turned on | PMOS pull-up on the tail gate while en is low |
| Bands 0 to 3 held at about 20 mVpp | the fixed load of the divider and buffer weighs more against the smaller gm | 12 extra cross-coupled fins a side in bands 0 to 7 |
| Operating-point run for the tail margins aborted at band 8 (timestep too small) | the op with en high has more than one solution near the latch | margins read from the transient instead |

## Measured figures

The vco_tb figures come from `python3 -m rungyro.bench benches/vco_tb.sp --corner tt` (band 8, q = 31, vcp = vcn = 0.45 V, window 4 to 6 ns).

| Figure (vco_tb) | tt | ss | ff |
|---|---|---|---|
| f | 4.70 GHz | no oscillation | op failed at node ib_vco |
| differential amplitude | 149 mVpp | | |
| supply current | 1.01 mA | | |
| tank common mode | 0.354 V | | |
| tail margin proxy (least tail Vds) | 72 mV | | |

The full vco bench at tt (`python3 benches/vco_bench.py --corner tt`, 28 minutes on two cores) stopped with "only 0 edges in the last 2 ns" in band 14, so it printed no figures. The table below is read from the wave files that run left in build/vco_bench/tt (last 2 ns of each 7 ns run, trim calibrated as q_stop + 3). An empty cell is a centre run that the bench took from the trim search and did not keep apart.

| Band | q_stop | q | f at -0.12 V (GHz) | f at centre (GHz) | f at +0.12 V (GHz) | mVpp at -0.12 / centre / +0.12 |
|---|---|---|---|---|---|---|
| 0 | 24 | 27 | 2.646 | | 3.127 | 30 / / 122 |
| 1 | 21 | 24 | 2.855 | 3.142 | 3.370 | 35 / 81 / 120 |
| 2 | 19 | 22 | 3.069 | 3.356 | 3.603 | 48 / 96 / 130 |
| 3 | 16 | 19 | 3.287 | | 3.855 | 56 / / 131 |
| 4 | 14 | 17 | 3.508 | 3.823 | 4.101 | 68 / 109 / 139 |
| 5 | 12 | 15 | 3.755 | | 4.383 | 85 / / 151 |
| 6 | 8 | 11 | 4.015 | | 4.665 | 84 / / 149 |
| 7 | 6 | 9 | 4.268 | 4.621 | 4.933 | 95 / 132 / 157 |
| 8 | 17 | 20 | 4.334 | 4.850 | 5.208 | 19 / 51 / 123 |
| 9 | 16 | 19 | 4.643 | 5.121 | 5.507 | 30 / 97 / 145 |
| 10 | 14 | 17 | 4.973 | 5.432 | 5.853 | 46 / 123 / 155 |
| 11 | 13 | 16 | 5.273 | 5.766 | 6.198 | 90 / 142 / 166 |
| 12 | 10 | 13 | 5.603 | 6.116 | 6.555 | 110 / 148 / 163 |
| 13 | 8 | 11 | 5.940 | | 7.170 | 124 / / 47 |
| 14 | below 0 | 2 | 6.413 | 7.068 | stops | 97 / 45 / 2 |
| 15 | below 0 | 2 | 6.728 | stops | not run | 112 / 3 / |

The band 9 centre (5.121 GHz) is the loop_preset run. Over bands 8 to 12, Kvco/f is 0.70 to 0.75 per volt of vcp - vcn (for example band 9: (5.507 - 4.643) / 0.24 V / 5.121 GHz = 0.70 /V), against a target of 0.58. The bottom of band 0 (2.65 GHz) is below 3.05 GHz, and the top of band 13 (7.17 GHz, 47 mVpp) is the highest frequency reached. The supply current at the centre of the control runs from 0.57 mA (band 1) to 1.55 mA (band 12).

## Not done

- The vco bench does not finish at tt: bands 14 and 15 oscillate at q = 0 at the centre and stop at the top of the control, where the tank common mode reaches 0.47 V. The second PMOS tail device helps bands 12 and 13 only. A bench run now records such a band as failed and prints the rest, but that version has not been run.
- The bench takes 28 minutes a corner on two cores, against the 10 minutes planned. Each band needs about ten 7 ns runs with 180 devices (the real divider and buffer included).
- Amplitude at the calibrated trim misses 150 mVpp in most bands, worst at the bottom of the control (19 mVpp in band 8), because the V-to-I lowers the tail current and with it the excess that three codes leave. Fewer devices in the trim stacks (a unit of 4 fins in series), a larger margin or a V-to-I that moves the load instead of the tail are the next things to try.
- Band 8 runs with a lower common mode (0.35 V) than band 7 (0.43 V), because the switched PMOS tail is too large there; 30 to 40 fins instead of 60 would even out the step.
- Kvco/f is 0.70 to 0.75 /V, above the 0.58 /V plan; a V-to-I resistor near 25k would bring it down.
- ss and ff are not working: at ss the tank does not start in band 8 at q = 31, and at ff the operating point of vco_tb fails at node ib_vco. Neither has been looked into.
- The supply current with en low has not been measured.
