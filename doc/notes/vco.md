# VCO design notes

## Working point for the loop

The loop bench calls `loop_preset(folder, header, netlist, 5e9)` from benches/vco_bench.py at each corner. With the bench's bias stand-in it returns the codes below, with the control at the centre (vcp = vcn = 0.45 V). Each row comes from one loop_preset run at that corner, with the header of rungyro.corners.header_text and every leaf cell.

| Corner | Band | Trim q | q_stop | Centre frequency | Run time |
|---|---|---|---|---|---|
| tt | 8 | 5 | 2 | 4.996 GHz | 211 s |
| ss | 15 | 21 | 18 | 4.885 GHz | 294 s |
| ff | 1 | 31 | 30 | 4.899 GHz | 261 s |

At tt the vco bench gives band 8 at q = 5 a range of 4.64 to 5.31 GHz over vcp - vcn = -0.12 to +0.12 V, Kvco of 2.80 GHz/V (0.56 per volt of f) and 140 to 170 mVpp. At ss 5 GHz sits near the top of the highest band, so the loop has little room above it there. Note that the stand-in feeds 20 uA / res_scale into the bias diode, which is 17.4 uA at ss and 23.5 uA at ff, while the real bias block gives about 21.4 uA and 19.7 uA, so in the loop the ss and ff bands will run higher and lower than these, by about two bands each (f goes as I^0.56 and adjacent bands are 6.4 % apart).

## Topology

The core is the third-order complementary active inductor of "Design of a Phase Locked Loop with a new VCO topology through an active inductor" (sections 2.3 and 2.4), used as a two-integrator loop. Each integrator is a transconductor into a capacitive node. The loop has two parallel paths from the tank (outp, outn) back to the tank.

- NMOS path: the NMOS pair (gates on the tank) drives the inner nodes, loaded by PMOS diodes and cross-coupled PMOS devices. A PMOS merging device with its gate on each inner node drives the opposite tank node.
- PMOS path: the PMOS pair, AC-coupled from the tank with its own gate bias (pbias, about 0.2 V from a divider), drives the comp nodes, loaded by NMOS diodes and cross-coupled NMOS devices. An NMOS merging device drives the opposite tank node.

Both paths invert twice and cross over to the other side, so the tank sees an inductive branch with L of about C_inner/(gm_pair gm_merge). The cross-coupled PMOS loads are 96 fins against 44 in the diodes (108 in bands 8 to 15), so the inner nodes carry a negative conductance. The trim adds positive conductance across them, and oscillation starts where the Routh-Hurwitz limit ad = bc is crossed.

The tank common mode is set by a sense device (1 fin) on the resistive midpoint of the tank, which sets the PMOS tail current through a mirror from a 2-fin diode. More PMOS tail current raises the comp nodes and the NMOS merging current, which pulls the tank down. The PMOS tail needs to grow with the band current for the same sense current, so the mirror output is 40 fins in bands 0 to 3, 64 in bands 4 to 7, 84 in bands 8 to 11 and 168 in bands 12 to 15, switched by band2 and band3.

The capacitors are NMOS devices held off with source and drain at vdd. Their capacitance (about 0.023 fF a fin) is flat over the node swing and does not move with cap_scale. Ideal capacitors scaled by cap_scale would make f go as 1/(res_scale cap_scale), which at ss and ff moves f by -24 % and +38 %, and no 2.55 : 1 band plan can cover that.

## Bias, V-to-I and bands

| Branch | Devices | Current at tt |
|---|---|---|
| ib_vco mirror into ref_p | Nref_ib, 5 fins | 25 uA |
| V-to-I | Nvtoi_p, Nvtoi_n, 2 fins each, 20k x res_scale in the source | equal at the centre, so they cancel in ref |
| reference diode | Nref_d, 16 fins | 25 uA plus vcp current less vcn current |
| band legs | base 44 fins, 15 thermometer legs of 5 to 24 fins, 1.56 uA a fin | 69 to 360 uA |
| band to tail | PMOS 64 : 32, NMOS 32 : 224 | tail = 3.5 x band current |

The V-to-I moves the reference current that every leg mirrors, so its range scales with the band current and Kvco/f stays the same in every band. Its resistors follow res_scale like the constant-gm bias current does.

The band code is decoded by transistors. Legs 0 to 7 are switched in their drains by parallel NMOS switches (an OR of band bits and product terms). Legs 8 to 14 take their gate from a rail that follows the reference only while band3 is high, and their drain switches give the rest of the product. The product terms (band1 band0, band2 band1, band2 band1 band0, band2 (band1 + band0)) are four static gates with inverters.

The legs follow I0 rho^b with rho = 1.117, from a small-signal AC sweep in which f went as I^0.56. The large-signal steps differ from that (see the figures below).

## Trim and enable

The trim is a binary PMOS triode array across the inner nodes. A device conducts while its bit is low, so the loss is (31 - q) gu and q = 31 has the most negative conductance. The unit is a stack of eight 1-fin devices in series, bit 1 a stack of four, bit 2 a stack of two, bit 3 one fin and bit 4 two fins. With single fins as the unit, one code was worth about half of the core's excess and q_stop came out at 29 or 30.

The reference mirror takes 25 uA (5 fins on the 4-fin bias diode). With 20 uA the ss bands topped out near 4.4 GHz in scratch runs, and the larger reference also brings Kvco/f from 0.70 to about 0.56 per volt, because the V-to-I current stays the same.

When en is low the reference switch opens, the reference and tail gates are pulled to vss, the PMOS mirrors (including the PMOS tail gate) are pulled to vdd, the sense device is switched off and the gate divider loses its supply. NMOS pair device Npair_p is 2 fins wider than Npair_n, and that imbalance starts the tank when en rises.

q_stop is the highest trim code at which the tank does not sustain oscillation with the control at the centre, found the way the loop calibrates: the code is lowered from an oscillating start at q = 31 until the tank stops. The bench does it in two descending staircases, steps of 4 from 31 (27, 23, ... 3) and then steps of 1 from the last code that sustained. Each code is held for 2 ns, and it sustains when the peak-to-peak of vd in the last third of the hold, after 0.5 ns of settling, is larger than in the first third, or is at least 20 mVpp and not below 0.95 of it. The calibrated code is q = min(31, q_stop + 3).

Device count: 149 transistors (limit 160).

## The vco bench

benches/vco_bench.py runs each band in one ngspice session (`ngspice -p`, two bands at a time). The supply ramps up in 1 ns and the run starts with uic, because the operating point with the tank's latch does not converge at ff. The codes and the control are DC sources, which the bench alters while the run is stopped. en rises at 1.5 ns, and the bench runs in 1 ns chunks until the swing is at least 50 mVpp and no longer growing by 10 % a ns, which gives f and amplitude at q = 31. It then runs the two staircases, grows the tank again at q = 31, sets the calibrated code and holds the control at 0, +0.12 and -0.12 V for 2.2 ns each, reading f and amplitude over the last 1.5 ns of each hold. A band that fails is printed as a comment with its reason, and the run exits non-zero only when fmin_ghz, fmax_ghz or overlap_pct can't be measured. The real divide-by-2 and output buffer load the tank, with their own bias diodes. The tail margin figure is a proxy: the smaller of the NMOS tail Vds and the PMOS tail Vds at the centre of the control.

`loop_preset(folder, header, netlist, target_hz)` starts band 8 at q = 31, guesses the band from the planned 6.4 % step, and walks from there to the band whose calibrated centre frequency is nearest the target.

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
| vco_tb aborted at ff with the operating point failing at node ib_vco | the operating point with the tank's latch and the 4000-fin capacitor devices does not converge | supply ramp and uic in every VCO deck, like the loop bench |
| No oscillation at ss in band 8 at q = 31 | too little excess negative conductance at 125 C, and band 15 at ss reached only 4.4 GHz | cross-coupled loads 108 fins (bands 8 to 15), reference 25 uA |
| Bands 0 to 7 latched at tt with 108 cross-coupled fins (vd held at -20 to -50 mV) | a latch whose cross devices are 2.5x the diode holds against the pair in the low bands | 96 fins in bands 0 to 7 and 12 more switched in by band3 |
| Band 8 ran lower than band 7 at tt, and band 12 lower than band 11 at the bottom of the control | the switched PMOS tail steps (40 to 100 fins at band 8) drop the tank common mode by 80 mV | four tail steps of 40, 64, 84 and 168 fins. Band 8 still runs 1 % below band 7 at the centre, so this is not fixed |
| All bands failed when the bench restarted a decayed tank with a 0.3 ns en pulse | the pulse leaves the coupling capacitors and inner nodes charged and the core latches | restart at q = 31 with en kept high |
| The trim bisection took 28 minutes a corner | ten separate 7 ns runs a band, each from power-up | one session a band with two staircases |

## Measured figures

The vco_tb figures come from `python3 -m rungyro.bench benches/vco_tb.sp --corner <corner>` (band 9, q = 31, vcp = vcn = 0.45 V, supply ramp and en at 1.5 ns, window 12 to 14 ns). Start is the time from en to the first 50 mV of differential swing.

| Figure (vco_tb) | tt | ss | ff |
|---|---|---|---|
| start | 1.84 ns | 4.20 ns | no oscillation by 12 ns |
| f | 4.85 GHz | 3.80 GHz | |
| differential amplitude | 265 mVpp | 207 mVpp | |
| supply current | 1.35 mA | 1.13 mA | |
| tank common mode | 0.394 V | 0.395 V | |
| tail margin proxy (least tail Vds) | 104 mV | 115 mV | |

The full vco bench at tt (`python3 benches/vco_bench.py --corner tt`, 759 s on two cores, 4.06e7 device-timepoints) measured bands 5 to 11, 14 and 15 and exited non-zero because band 0 failed, so fmin_ghz and overlap_pct were not printed. Band 8 runs below band 7, so the bench could not form ranges over bands 5 to 11 either.

| Band | q_stop | q | f at -0.12 V (GHz) | f at centre (GHz) | f at +0.12 V (GHz) | least mVpp | f at q = 31 (GHz) |
|---|---|---|---|---|---|---|---|
| 0 to 2 | | | no steady start at q = 31 in 30 ns | | | | |
| 3, 4 | | | lost the oscillation in the trim steps | | | | |
| 5 | 30 | 31 | 3.856 | 4.410 | 4.852 | 81 | 4.374 |
| 6 | 18 | 21 | 4.385 | 4.711 | 5.002 | 142 | 4.565 |
| 7 | 14 | 17 | 4.714 | 5.048 | 5.347 | 140 | 4.872 |
| 8 | 2 | 5 | 4.636 | 4.996 | 5.308 | 140 | 4.622 |
| 9 | 2 | 5 | 4.900 | 5.262 | 5.579 | 159 | 4.892 |
| 10 | 2 | 5 | 5.174 | 5.549 | 5.865 | 177 | 5.176 |
| 11 | below 0 | 2 | 5.507 | 5.893 | 6.206 | 186 | 5.513 |
| 12, 13 | | | latched at the start | | | | |
| 14 | below 0 | 2 | 5.653 | 6.297 | 6.792 | 192 | 6.078 |
| 15 | below 0 | 2 | 6.129 | 6.697 | 7.144 | 214 | 6.453 |

Kvco/f is 0.49 to 0.56 per volt in bands 6 to 11 and 0.56 in band 8 (2.80 GHz/V at 5.0 GHz), against the 0.58 target. Band 5 (0.94) and bands 14 and 15 (0.75 and 0.63) lie further off. The top of band 15 is 7.14 GHz against the 7.8 GHz target. The tail margin proxy is at least 76 mV and the tank common mode runs from 0.377 to 0.423 V over the measured bands.

The full vco bench at ss (`python3 benches/vco_bench.py --corner ss`, 785 s, 4.16e7 device-timepoints) measured bands 5 to 11, 14 and 15 and exited non-zero for the same reason (bands 0 to 4, 12 and 13 did not start at q = 31 in 30 ns). Band 15 at q = 21 runs from 4.34 to 5.18 GHz (fmax_ghz = 5.18) with 4.89 GHz and 174 mVpp at the centre and at least 158 mVpp. Band 14 at q = 17 covers 3.95 to 5.00 GHz with at least 140 mVpp. Bands 8 to 11 run from 3.42 to 4.52 GHz with Kvco/f of 0.39 to 0.47 per volt, and bands 5 to 7 stay near 55 mVpp even at q = 31. The ff bench was not run.

## Not done

- The core has a latched state beside the oscillation, and which one a start ends in depends on the band and corner. At tt, bands 0 to 4, 12 and 13 end latched or stop in the trim steps. At ff, vco_tb in band 9 at q = 31 does not oscillate, and the ff preset settles on band 1 at q = 31. A tank that decays in the trim staircase usually grows again at q = 31, but a short en pulse does not restart it. The loop's calibration, which steps back by 3 after the divider stops, will meet the same hazard.
- The trim staircase holds each code for 2 ns, which is short against the slow decay near q_stop, so q_stop comes out low in the upper bands (2 or below 0), and the calibrated amplitude there is set by the core rather than by the trim.
- Amplitude at the calibrated trim at tt in band 8 is 140 mVpp at the ends of the control, short of 150 mVpp. Band 9 reaches 159 mVpp.
- Coverage at tt is 3.86 (band 5) to 7.14 GHz, against 3.05 to 7.8 GHz. Bands 7 and 8 overlap almost fully, because band 8 gets the next PMOS tail step.
- The vco bench takes 13 minutes a corner at tt and ss on two cores, against 10, and was not run at ff.
- The bench's bias stand-in (20 uA / res_scale) differs from the real bias block at ss and ff, as noted above. The real bias block was tried in the bench, but from a supply ramp it reached only 5.7 uA of its 21.4 uA after 10 ns at ss (scratch run), too slow for these runs. The loop bench raises en at 2 ns, which may be before the bias is up.
- The supply current with en low has not been measured.
