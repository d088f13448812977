# VCO design notes

The oscillator is the third-order complementary active inductor of "Design of a Phase Locked Loop with a new VCO topology through an active inductor" (sections 2.3, 2.3.1 and 2.4), closed on its own tank capacitors. A 4-bit band code scales every current in the core through a cascade of mirrors, a 5-bit loss trim sets the negative conductance just past the start-up limit, and a degenerated V-to-I tunes the core's current from the loop's control. This is the third cut. It keeps the second cut's core and trim, and rebuilds the reference chain and the V-to-I so that f at fixed codes holds over temperature and supply, together with the bias block's ib_vco (bias notes). The first and second cuts are summarised at the end.

## Core

The core has three pairs of nodes, each loaded by off-state NMOS capacitors (8600 fins, 21 to 24 aF a fin over the corners): the tank (outp, outn), the inner nodes and the comp nodes.

- NMOS path. The NMOS pair has its gates on the tank and drives the inner nodes, which carry a PMOS diode load and a DC cross-coupled PMOS load. A PMOS merge device with its gate on each inner node drives the opposite tank node.
- PMOS path. Two wide NMOS source followers take the tank down to the gates of the PMOS pair, which drives the comp nodes. The comp nodes carry only an NMOS diode load, so they are damped at every frequency. An NMOS merge device with its gate on each comp node drives the opposite tank node.

Both paths invert twice and cross over, so each is an inductor at the tank (L = C_node / (gm_pair gm_merge)). The negative conductance sits on the inner nodes only, and the loss trim sits across them. Every core device runs at low current density (0.25 to 1.1 µA a fin in the tail at tt), where gm/I stays near its weak-inversion value, so f follows the band current roughly as I^0.7.

| Devices (each side) | Fins | Reason |
|---|---|---|
| NMOS tail | 1000 | 30 times the tail reference |
| NMOS pair | 480 | low density for gm/I |
| inner diode, inner cross | 100, 380 | −G_i at q = 31 sets the start-up and the trim range |
| PMOS merge | 480 | 1 : 1 with the inner loads |
| source follower, sink | 400, 100 | a wide follower and a light sink keep the PMOS pair's gate high through the swing |
| PMOS pair | 160 | P_p about 0.3 P_n |
| comp diode | 280 | no cross load, so G_c keeps d > 0 at q = 31 |
| NMOS merge | 960 | 3.4 times the comp diode, so the comp nodes sit low |
| PMOS tail | 120 + 120 | gates on the inner nodes: the tail copies the inner load current |
| capacitors, tank, inner and comp | 8600 each | f level |

## Start-up conditions

With both paths DC-coupled the differential half-circuit is third order, as in section 2.3.1 of the reference. With G_t, G_i and G_c the net conductances of a tank, inner and comp node, P_n = gm_pair gm_mp and P_p = k_f gm_pp gm_mn (k_f is the follower gain), its characteristic polynomial a s^3 + b s^2 + c s + d has

- d = P_n G_c + P_p G_i + G_t G_i G_c.

G_i = g_d + g_ds + (31 − q) g_u − g_x is negative at q = 31, and G_c is positive. Two Routh-Hurwitz conditions matter.

1. d > 0. When it fails a real pole crosses into the right half-plane and the tank latches, which is the sign change of d that section 2.4 of the reference shows. The trim only makes G_i less negative, so the condition must hold at q = 31 in every band and corner. The bench prints the d margin: the latch limit G_c P_n / (P_p + G_c G_t) over −G_i at q = 31, from the devices' gm and gds at the operating point. It must be 1.5 or more, because the averaged gains of a large swing use up part of it (review finding RV-5).
2. bc > ad for a stable tank. Lowering q raises G_i by g_u a code, and q_stop is the highest code at which the main pair still decays. Above it the tank starts.

The first cut's slow mode came from an AC-coupled PMOS path: below the coupling corner the PMOS path vanishes, and the NMOS path's inductor, whose series resistance G_i/P_n is negative, looks like a large negative conductance at low frequency. With the PMOS path DC-coupled and no cross load on the comp nodes there is no such mode, and the vector fits of the tank impedance show every mode below 1 GHz decaying in every band, at q = 31 and at each code fitted around q_stop.

## Chain rail and reference

Every PMOS device of the chain from ib_vco to the tail reference has its source on a local rail, vch, instead of vdd. A flipped voltage follower holds vch one NMOS and one PMOS diode drop above ground: Nch_fb has its gate on n0 and carries a few microamps from the sinks, and Nch_pass supplies the rest of the chain. Every NMOS diode of the chain runs near 0.6 µA a fin and every PMOS diode near 0.6 to 0.8 µA a fin, like the bias block's ib_vco diode, so a PMOS mirror's output sits at vch less the next NMOS diode's Vgs, which is its own diode's Vsg, and an NMOS mirror's output sits at its own diode's Vgs in the same way. The drain voltages of every stage then match their diodes at any supply, and they move together with temperature.

Two things decided the rail's details.

- Part of the sink (Nch_sig) is on n0, so vch follows the control as well. With a fixed sink every stage lost 3 to 5 % of the control's relative swing at 125 °C, because the next diode's Vgs moved and the rail did not, and Kvco/f fell 1.19 times more from −40 to 125 °C than the reference alone explains.
- Nch_pass is 10 fins. It must stay out of triode at ss and 0.6475 V, where vch sits 0.09 V below the supply, and it must still need enough Vsg at ff and 125 °C to keep Nch_fb in saturation. At 8 fins ss lost regulation (pushing up to 1.2 times Kvco), and at 10 fins Nch_fb is near triode at ff and 125 °C (gm/gds about 3), which is the main reason ff misses its Kvco/f ratio (see "Open points").

Without the rail the chain added −2.9 and +12 % from −40 to 125 °C in band 9 at tt, and 3.8 % of tail current for 17.5 mV of supply. With it the chain's own drift is −1 and +4 % and its supply part about 0.5 %, mostly from the tail, whose Vds follows the 0.65 vdd common-mode reference.

While en is low, Nch_off pulls the pass gate to vdd and n0 is pulled down, so the chain is off. Nch_sink, on the bias line, starts the rail before n0 is up; the rail reaches its level about 3 ns after en.

## Band code

The band code is a cascade of four current mirrors between the reference and the tails. Bit k switches one extra leg of mirror k at its gate (a pass device and a pull-off device), so the leg sees the main device's Vds, and the leg multiplies the current by about 1.10^(2^k). The code needs no decoder, and every band step is a product of ratios above one, so the bands are monotonic by construction. On the rail the drawn ratios are the ratios the tail sees (tt, 25 °C, from the .op of each single-bit band).

| Stage | Main device (fins) | Switched leg (fins) | Drawn ratio | Measured |
|---|---|---|---|---|
| band0, NMOS | 16 | 2 | 1.125 | 1.099 |
| band1, PMOS | 20 | 5 | 1.25 | 1.210 |
| band2, NMOS | 18 | 10 | 1.556 | 1.489 |
| band3, PMOS | 18 | 21 | 2.167 | 2.100 |

band2's leg is drawn above 1.10^4, because q_stop usually steps up by one code where band2 turns on, and the calibrated code with it, which costs about 4 % of f. The last mirror feeds the tail reference, a 33-fin diode under a 32-fin replica of one pair device whose gate sits at the common-mode reference, so the reference sees about the tail's own Vds. The follower sinks, the common-mode loop's tail, the trim replica's sink and, through the replica, the pull-ups are mirrored from the same node, so everything in the core scales with the band.

## Loss trim and the calibrated code

Each of the five bits switches two triode devices in parallel across the inner nodes, both on while the bit is low, so q = 31 has the most negative conductance.

- A PMOS device (8 fins a unit) whose gate sits at von when on. von comes from a replica of two 24-fin PMOS diodes in series from vdd with a 12-fin sink from the tail reference, at the inner loads' density. The device's Vsg then follows the load's Vsg, and its conductance follows the load's gm over band and process.
- An NMOS device (2 fins a unit) whose gate is at vdd when on. Its Vgs is vdd minus the inner common mode, which is again the load's Vsg.

The unit is small: 31 − q_stop is 14 to 17 units at tt. The calibrated code is q_stop + 10, so the tank runs 10 to 11 units above its start threshold, and the quantisation of q_stop moves the calibrated excess by one unit in ten, about 5 % of the swing. The logic therefore needs a trim margin of 10 (its TRIM_MARGIN register is 3 bits wide today, see "Open points"). q_stop must stay at 21 or below, so that q_stop + 10 is a code.

## Common mode, enable and restart

The PMOS tail is two 120-fin devices with their gates on the inner nodes, so it copies the inner loads' current and follows band and control at once. It gives most of the comp current. The tank common mode is sensed by two 100 kΩ resistors and compared with 0.65 vdd by an NMOS pair (60 fins a side, 36-fin tail from the tail reference). The sense side's current feeds a 40-fin PMOS diode (cmd), which drives 45-fin devices straight into the comp nodes. A high tank raises the comp current and the NMOS merge current and pulls the tank down, even with the PMOS pair cut off. The loop is sized to sit near 1 GHz with a damping ratio of 0.5, and the bench reads the damping from the fitted poles of the tank's common-mode impedance.

Two 64-fin PMOS pull-ups with their gates on the trim replica's first diode (rt1) lift a tank with both pairs off, so there is no low state. They sat on p3 before, which is now referred to vch, not to vdd. Two 1-fin PMOS clamps with their gates on the sense node turn on only with the tank far below its common mode, and hold it up against the merges' leakage while en is low at 125 °C.

While en is low the chain rail is off and n0 and cmd are pulled off, so every mirror is off. The tank is held at the common-mode reference (outp at cmref, outn 20 mV lower at cmlo), and the inner and comp pairs are shorted, so en releases the tank from the same small imbalance every time and no offset survives a restart. The logic's restart holds en low for one reference cycle (4 ns), and the bench restarts with that pulse.

## V-to-I and Kvco

Each control input drives a 2-fin NMOS with 60 kΩ × res_scale in its source. The chain's nodes sit near 0.25 V and fall with temperature, too low for a saturated degenerated device at 125 °C, so each V-to-I drains into its own 32-fin PMOS diode on vdd, and a 32-fin copy of that diode feeds the chain. vcp's copy adds to n0, and vcn's copy takes from p0, which Np0m then subtracts at n0. Both copies see vdd less about 0.25 V, so a supply move changes both alike and the two changes cancel at n0. At zero difference the two currents cancel as well, so the band centre does not depend on the V-to-I.

The degeneration dominates: gm × R of the V-to-I devices is 4 to 6, and their current per volt at n0 stays within 1 % from −40 to 125 °C (24.8, 24.7 and 24.5 µA/V at tt, band 5). Kvco/f then goes as 1/I_ref, and the reference must rise 1.22 times from −40 to 125 °C for f to hold (see the budget below), so Kvco/f falls about 1.25 to 1.4 times over that range. A V-to-I whose gain rises with the reference would hold it flat, but every transconductance available here either holds its current per volt (a resistor) or falls as 1/T (a weak-inversion device), so the pump's current follows the VCO's reference instead, and Icp × Kvco holds (bias notes).

## Budgets over temperature and supply

No block senses temperature, and the codes are fixed at calibration, so f at fixed band, trim and control must stay inside the fine range that the band choice leaves, from −40 to 125 °C and over the supply's ±5 %. These budgets were set before the circuit was changed for it, from the second cut as committed at cbf0b6a.

### Temperature budget

f at fixed codes depends on the tail current and on temperature. To separate the two, the tail reference diode was driven from an ideal current (65 µA, about the 25 °C value) in a scratch copy of the vco bench's deck (bias block, VCO, divide-by-2 and output buffer, control at 0.45 V behind 15 kΩ), tt, band 9, q = 25, each point a 14 ns transient from its own operating point with f read from the zero crossings of the last 2 ns (about 10 s of core time a point).

| Temperature (°C) | −40 | −10 | 25 | 60 | 90 | 125 |
|---|---|---|---|---|---|---|
| f at a fixed tail current (GHz) | 6.121 | 5.707 | 5.346 | 5.102 | 4.980 | 4.932 |
| swing (mVpp) | 207 | 220 | 231 | 235 | 232 | 215 |
| tail law that holds f (at 25 °C = 1) | 0.835 | 0.917 | 1 | 1.065 | 1.098 | 1.112 |

At 25 °C f goes as the tail current to the power 0.75 (58.5 and 71.5 µA give 4.937 and 5.742 GHz), and it falls by about 0.19 % for every mV of swing (q = 22 and 28 give 181 and 282 mVpp, 5.852 and 4.829 GHz). The swing at a fixed code peaks near 60 °C, which bends the law: it rises 2.3 times faster per kelvin below 25 °C than above. A law linear in temperature therefore misses by about 4 % of f at one end, whatever its slope. The law the tail needs must be curved like this one, or the swing at fixed codes must follow temperature more evenly.

A window of ±2 % in f is ±2.6 % in tail current at each end. We split it as follows:

| Part | Allowed at each end | Second cut, band 9, tt |
|---|---|---|
| reference into the VCO, against the law | ±1.6 % | −6.0 % and +20 % (the bias core's current, 15.39, 19.61 and 26.23 µA) |
| chain, tail over reference | ±0.5 % in every band | −2.9 % and +12 % (bands 0 and 15: −3.9 and +15 %, −2.5 and +10.5 %) |
| spread of the exponent and of the swing between bands and corners | ±0.5 % | |

A plain mirror stage adds 1 to 4 % over the range, because its output's Vds differs from its diode's by vdd − Vsg − Vgs, and that difference grows with temperature as both gate voltages fall. The chain has seven such stages, so it can meet its 0.5 % only if every stage's output sits at its diode's own Vds.

### Fine-range budget

The fine range on each side of a band's centre (f at vcp − vcn = ±0.12 V against 0, at the calibrated trim) must hold, at every corner and used band:

- the calibration offset, half the step to the neighbouring band on that side (the band choice can leave the target that far from the centre; the top and bottom bands take the step on their other side);
- the drift of f at fixed codes from −40 to 125 °C, taken as the span between the two ends, since the calibration can be made at one end and the loop run at the other;
- the drift for a 35 mV supply move after calibration, 0.035 V times the pushing;
- at least 1 % left over.

The used bands are those whose calibrated centres at 25 °C lie nearest 4.0, 4.5, 5.0, 5.5 and 6.0 GHz at the corner's own process, supply and res_scale. The table gives the second cut at cbf0b6a: the fine range and steps from the corner's bands at 25 °C (tt from the vco bench, ss and ff from the same small-signal and transient functions run at 25 °C), and the drifts from the scratch deck above with the real bias block and the codes held, at −40 and 125 °C and at vdd ± 17.5 mV, each from its own operating point (324, 373 and 325 s of core time for tt, ss and ff).

| Corner | Band | Centre (GHz) | Fine range below / above (%) | Half step below / above (%) | Drift at −40 / 125 °C (%) | Span (%) | Pushing, GHz/V (times Kvco) | Supply drift (%) | Room left (%) | Kvco/f (1/V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 3.916 | 6.6 / 7.4 | 3.7 / 2.3 | −5.7 / +24.6 | 30.3 | 12.9 (5.5) | 11.6 | −38.9 | 0.60 |
| tt | 6 | 4.416 | 6.6 / 7.4 | 3.9 / 3.9 | −6.0 / +24.3 | 30.3 | 14.1 (5.4) | 11.2 | −38.8 | 0.59 |
| tt | 8 | 5.006 | 6.6 / 7.3 | 2.6 / 3.8 | −6.1 / +24.0 | 30.1 | 15.9 (5.5) | 11.1 | −37.7 | 0.58 |
| tt | 9 | 5.384 | 6.5 / 7.2 | 3.8 / 3.8 | −6.1 / +23.5 | 29.7 | 16.8 (5.5) | 10.9 | −37.9 | 0.57 |
| tt | 11 | 6.017 | 6.5 / 7.1 | 2.0 / 3.5 | −6.7 / +23.7 | 30.4 | 18.2 (5.3) | 10.6 | −37.3 | 0.57 |
| ss | 8 | 3.898 | 7.8 / 8.6 | 2.2 / 4.1 | −6.3 / +23.4 | 29.7 | 12.8 (4.7) | 11.5 | −36.8 | 0.70 |
| ss | 10 | 4.426 | 8.0 / 8.6 | 2.5 / 4.0 | −6.7 / +23.0 | 29.6 | 14.2 (4.6) | 11.2 | −36.3 | 0.69 |
| ss | 12 | 4.962 | 8.0 / 8.5 | 1.9 / 4.0 | −7.3 / +23.9 | 31.2 | 15.5 (4.6) | 11.0 | −37.7 | 0.69 |
| ss | 13 | 5.356 | 8.0 / 8.4 | 4.0 / 3.8 | −7.4 / +23.4 | 30.8 | 16.5 (4.5) | 10.8 | −37.6 | 0.68 |
| ss | 15 | 6.020 | 7.9 / 8.2 | 2.2 / − | −8.0 / +23.6 | 31.6 | 18.0 (4.5) | 10.5 | −36.4 | 0.67 |
| ff | 1 | 4.118 | 5.5 / 6.3 | 3.6 / 3.8 | −4.7 / +23.6 | 28.3 | 13.8 (6.8) | 11.7 | −38.2 | 0.49 |
| ff | 2 | 4.427 | 5.5 / 6.3 | 3.8 / 3.6 | −4.6 / +23.0 | 27.6 | 14.7 (6.8) | 11.6 | −37.5 | 0.49 |
| ff | 4 | 5.092 | 5.5 / 6.3 | 3.6 / 3.6 | −4.6 / +22.7 | 27.3 | 16.5 (6.6) | 11.3 | −36.8 | 0.49 |
| ff | 5 | 5.458 | 5.5 / 6.2 | 3.6 / 1.9 | −4.6 / +22.3 | 26.9 | 17.3 (6.5) | 11.1 | −36.2 | 0.49 |
| ff | 7 | 6.064 | 5.4 / 6.2 | 3.6 / 4.8 | −5.1 / +22.6 | 27.7 | 18.6 (6.4) | 10.7 | −37.1 | 0.48 |

Note that at 25 °C Kvco/f is 0.70 per volt at ss and 0.49 at ff, the reverse of the corners' own figures (0.38 at ss and 125 °C, 0.71 at ff and −40 °C), because it falls 2.6 times from −40 to 125 °C.

With a V-to-I whose fine range is about 0.12 V times Kvco/f on each side, the budget asks for

Kvco/f ≥ (half step + span + 1 %) / (0.12 V − 0.035 V × pushing/Kvco).

We design for a span of at most 2 %, so f at fixed codes should stay within about ±1 % at each end, or move the same way at both ends. With the steps as they are (largest half step at a used band 3.9 % at tt, 4.1 % at ss, 4.8 % at ff), pushing equal to Kvco needs Kvco/f of at least 0.81, 0.84 and 0.92 per volt, and pushing of half Kvco needs 0.67, 0.69 and 0.76. The design targets are therefore Kvco/f of about 0.9 per volt at its lowest over temperature, pushing within half of Kvco, and a span within 2 %. The 64-cycle count resolves 1.6 %, which the vco bench's drift-room row takes from the same fine range, so the 1 % left here does not cover it on its own.

## Device count

| Group | Transistors |
|---|---|
| enable inverter | 2 |
| reference, its switch and pull-ups, V-to-I | 9 |
| band cascade (mirrors, legs, pass and pull-off devices, inverters) | 23 |
| tail reference | 2 |
| NMOS path (tail, pair, loads, merges) | 9 |
| PMOS path (followers, sinks, pair, comp diodes, merges) | 10 |
| PMOS tail | 2 |
| common-mode loop, pull-ups and clamps | 11 |
| reset switches | 4 |
| trim (3 replica, 20 driver, 10 units) | 33 |
| capacitors | 6 |
| total | 111 |

The first cut had 149. The bench prints the count (devices), and the project's row holds it to 120.

## Headroom

Every stack has three devices at most: tail, pair and load; PMOS tail, PMOS pair and comp diode; PMOS merge and NMOS merge; follower and sink; the two replica diodes and their sink; band3 leg, replica pair device and reference diode. The bench prints Vds − Vdsat of every current source and pair twice: at the .op of the calibrated code, and through the oscillation (the least Vds over the centre hold, with Vdsat from the .op, inverted from the model's vdseff). The least figures by device, over every band, in mV:

| Device | .op, tt | .op, ss | .op, ff | swing, tt | swing, ss | swing, ff |
|---|---|---|---|---|---|---|
| NMOS tail | 83.5 | 50.3 | 109 | 81.7 | 45.5 | 107 |
| PMOS tail (inner-load copy) | 98.8 | 48.8 | 132 | 92.5 | 45.1 | 126 |
| NMOS pair | 163 | 147 | 178 | 109 | 81.2 | 134 |
| PMOS pair | 140 | 84.8 | 180 | 88.6 | 33.8 | 134 |
| follower sink | 136 | 117 | 153 | 59.7 | 27.5 | 88.5 |
| PMOS merge | 146 | 87.4 | 187 | 79.4 | 11.1 | 131 |
| NMOS merge | 359 | 311 | 395 | 286 | 224 | 333 |

At ss every worst case is band 15, where the tank swings 335 mVpp. The PMOS merge sits between vdd (0.665 V) and a tank node that peaks near 0.49 V, so 11 mV is left above its Vdsat. The follower sink misses the 30 mV at ss as well, by 2.5 mV.

## The vco bench

benches/vco_bench.py is the command bench `vco`. Every run has the real bias block in it (pd low, fast high, as during calibration) and the real divide-by-2 and output buffer on the tank, with the wire loads of the top level. The control sits at 0.45 V common mode behind 15 kΩ × res_scale, the filter's R1. The bench runs in three parts at each corner, one ngspice session at a time, since signoff already runs a bench run on every core.

1. Small signal, every band. An .op with en low gives the point that every transient of the band starts from (by .ic, without uic). An .op with en high at q = 31 gives the d margin, and .ac runs of the differential tank impedance from 1 kHz to 30 GHz at q = 31, q = 15 and around the edge give the tank's modes by vector fitting. q_stop is the highest code at which the main pair decays, found from the fitted growth rates and checked at q_stop and q_stop + 1. Poles found with en low belong to the loads and are left out of the mode figures. A common-mode .ac at q = 0 gives the damping of the common-mode loop, and an .op at q_stop + 10 gives Vds − Vdsat of every current source and pair.
2. One transient session a band. en rises at q = 31 and the tank must reach a steady oscillation (this is the latch check at q = 31, and it gives f and amplitude at q = 31 for the coarse band search). The code then drops to q_stop + 10, and once the amplitude has settled the control is held at 0, +0.12 and −0.12 V for 1.5 ns each (0.5 ns to settle, 4.7 time constants of the V-to-I pole at its lowest, 1.5 GHz at ss), with f and amplitude read over the last 1 ns (or 4 cycles) of each hold. Transients take 50 steps a cycle, at most 4 ps, the loop deck's own step. The swing headroom is read in the centre hold. Finally the supply is lowered by 35 mV at the centre for the supply pushing.
3. Checks. Band 0 starts from en at q_stop + 10 for 30 ns, restarts from a 4 ns en pulse, drops to q_stop − 1 until the tank has decayed, and restarts again from rest. Bands 0, 8 and 15 confirm q_stop by the envelope slope at q_stop and q_stop + 1, each from a fresh start by an en pulse. Bands 0, 8 and 15 give the V-to-I response from an .ac of the control to the tail reference. Bands 0 and 15 ramp the supply from 0 V with en low, and also solve the .op from a low state (tank near 0 V), and both must land on the .op's common mode.

A run that stops short, a band whose run fails and a window with too few samples are each reported as a comment line with the band, and the other bands are still measured. The bench then exits non-zero, so every row of the corner stands unmeasured.

Kvco at each band's centre is the slope at 0 V of the parabola through the three control points. The drift room of a band is the fine range on each side, less half the step to the neighbouring band on that side (the band choice can leave the target that far from the centre), less the 1.6 % resolution of the 64-cycle count. It is what the control has left to follow drift at fixed codes.

## Results

Command: `signoff sim signoff/rungyro.toml vco --corner C --out build/signoff/vco_C` for C = tt, ss and ff, with the circuit and bench as committed here. The command log of each run is build/signoff/vco_C/spec/vco/C/command.log, which also holds every band's figures (f at the three control points, Kvco at the centre, swing at q = 31 and calibrated, q_stop, pushing). The core time is ngspice's own analysis time summed over the runs. It was taken on a machine with every core busy, which inflates it: the same bench took 640 to 670 s a corner on a quieter machine before the divider and buffer changed, for about the same 3.5e7 to 4.2e7 device-timepoints.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bottom of band 0 (GHz) | 2.71 | 2.46 | 3.35 | ≤ 3.9 (3.78 project) |
| top of band 15 (GHz) | 8.21 | 6.90 | 10.7 | ≥ 6.2 (6.39 project) |
| least overlap, 3.9 to 6.2 GHz (% of a band) | 48.1 | 20.8 | 58.5 | ≥ 10 |
| least band step (%) | 3.57 | 4.23 | 5.92 | ≥ 3 |
| largest band step (%) | 7.92 | 7.83 | 7.58 | ≤ 10 |
| least drift room (%) | 0.968 | -1.23 | 2.48 | ≥ 2 |
| least Kvco/f at a centre (1/V) | 0.545 | 0.380 | 0.614 |  |
| largest Kvco/f at a centre (1/V) | 0.600 | 0.399 | 0.714 |  |
| largest supply pushing (GHz/V) | 16.9 | 11.0 | 26.7 |  |
| least swing, calibrated (mVpp) | 186 | 230 | 168 | ≥ 150 |
| least tank common mode (V) | 0.423 | 0.396 | 0.446 | ≥ 0.35 |
| largest tank common mode (V) | 0.444 | 0.418 | 0.464 | ≤ 0.48 |
| least q_stop | 14 | 16 | 16 | ≥ 4 |
| largest q_stop | 17 | 21 | 16 | ≤ 21 |
| largest q_stop change between bands | 1 | 1 | 0 | ≤ 1 |
| transient against small-signal q_stop (codes) | 0 | 1 | 1 | ≤ 1 |
| least d margin at q = 31 | 2.19 | 2.37 | 2.15 | ≥ 1.5 |
| least decay rate below 1 GHz (MHz) | 108 | 443 | 151 | ≥ 0 |
| least decay rate, other modes (MHz) | 108 | 443 | 151 | ≥ 0 |
| least decay rate, load resonances with the core off (MHz) | 7.22 | 72.7 | 2.62 |  |
| least common-mode damping ratio | 0.539 | 0.546 | 0.513 | ≥ 0.42 |
| least Vds − Vdsat, .op (mV) | 83.5 | 48.8 | 103 | ≥ 30 |
| least tail Vds − Vdsat, .op (mV) | 83.5 | 48.8 | 109 |  |
| least Vds − Vdsat through the swing (mV) | 59.7 | 11.1 | 88.5 | ≥ 30 |
| least tail Vds − Vdsat through the swing (mV) | 81.7 | 45.1 | 107 |  |
| V-to-I −3 dB (MHz) | 2340 | 1485 | 3518 | ≥ 150 |
| start, en to 90 % (ns) | 8.50 | 6.00 | 6.00 | ≤ 30 |
| envelope spread, last 10 ns of 30 (%) | 0.010 | 0.021 | 0.018 | ≤ 10 |
| decay to 10 % one code below q_stop (ns) | 6.50 | 10.5 | 4.00 | ≤ 30 |
| divider still at the end of the decay run (ns) | 5.94 | 0.002 | 5.15 | ≥ 2 |
| code drop to the divider's last edge (ns) | 6.06 | not reached | 2.85 |  |
| restart from oscillation, 4 ns en pulse (ns) | 2.50 | 4.00 | 1.00 | ≤ 30 |
| restart from rest (ns) | 2.50 | 4.00 | 1.00 | ≤ 30 |
| supply ramp and low-state .op against the .op (mV) | 2.33 | 5.90 | 0.479 | ≤ 10 |
| transistors in the VCO | 111 | 111 | 111 | ≤ 120 |
| core time of the bench (s) | 935 | 905 | 1092 | ≤ 1200 |

The tuning curves are in doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png, made by benches/tuning_plot.py from the command logs above.

Some band figures worth knowing:

- Kvco/f falls from band 0 to band 15 at each corner (0.60 to 0.54 per volt at tt) and spreads over the corners as the V-to-I's share of the reference does: 0.38 to 0.40 per volt at ss, 0.61 to 0.71 at ff.
- Supply pushing is large: 8.1 to 16.9 GHz/V at tt, about 2.2 to 2.8 times f per volt. The bias block and the core both move with the supply, and the bench lowers both by 35 mV.
- At q = 31 the tank runs at 245 to 305 mVpp in band 0 and about 22 % below its calibrated frequency (2.26 GHz against 2.90 GHz at tt). The coarse band search at q = 31 must allow for that.
- The band steps alternate between about 4 and 8 % (tt 3.57 to 7.92 %). A step is small where q_stop rises by one code between the bands: the calibrated code then sits one unit further above the start threshold, the swing is about 8 % larger and f falls with it.

## Open points

The rows still missed, each with its best figure:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| drift room (%) | ≥ 2 | 0.97 | −1.23 | 2.48 |
| headroom through the swing (mV) | ≥ 30 | 59.7 | 11.1 | 88.5 |
| divider still after the decay (ns) | ≥ 2 | 5.94 | 0.002 | 5.15 |

Drift room. The worst case is the low side of a band next to an 8 % step. At tt band 15 has 6.20 % below its centre, and half of the 7.26 % step and the 1.6 % count leave 0.97 %. At ss the whole fine range is 4.2 % below the centre (Kvco/f 0.38 per volt), so band 1 is left with −1.23 %. Meeting 2 % at ss needs about 1.6 times the Kvco of ss with even steps, or 1.8 times with the steps as they are. Note that the drift room is only a budget: the drift of f at fixed codes from −40 to 125 °C was 2 to 16 % in the prototype runs behind the revised plan (bands 0 and 15 at tt and ff), well past any fine range, so holding lock over temperature will need a recalibration on loss of lock either way.

Headroom through the swing. The swing at the calibrated code grows with the band (230 to 335 mVpp at ss), because q_stop rises with the band at ss (16 to 21), so the ten units of margin are a larger share of the excess in the upper bands, and the pairs leave weak inversion there. A smaller trim unit would lower every swing alike, and ff band 0 (168 mVpp) allows only 11 % less, which would bring the PMOS merge at ss to about 29 mV. The trim must rather track the band more closely at 125 °C.

Divider after the decay. At ss band 0 the tank one code below q_stop falls to 10 % in 10.5 ns but then decays slowly (about 19 ns time constant below 10 mVpp), and the divide-by-2 keeps toggling on it, with bursts of up to 12 edges a nanosecond at 10 to 20 mVpp, to the end of the 30 ns window. The trim would then read the stop one code too low, which costs one unit of the ten (5 % of swing). The divide-by-2's sensitivity to a small, slow input at ss is a matter for that block, and the bench prints the time from the code drop to the divider's last edge (divider_stop_ns) where it stops.

The trim margin of 10 needs the logic's TRIM_MARGIN register to be 4 bits wide, with 10 as its reset value. The re-trim step of the sequence then takes (10 + 5) probes instead of 8, about 0.5 µs more in the lock-time budget.

The crossings (ss at −40 °C, ff at 125 °C and 0.665 V), the doubled wire loads and the temperature study were not run.

### Attempts at the missed rows

Each attempt changed circuits/vco.sp and ran `signoff sim signoff/rungyro.toml vco --corner ss`, first in a copy of the tree with the bench before the two fixes under "Failures met" (which touch neither row).

- attempt 1: V-to-I resistors 42 to 24 kΩ × res_scale. ss: drift_room_min_pct 1.63 (Kvco/f 0.62 to 0.65 per volt), swing_headroom_min_mv 10.6.
- attempt 2: inner diode and cross loads, PMOS merges and PMOS tail 1.5 times wider (150, 570, 720 and 180 fins), followers 600 fins, common-mode reference 0.65 to 0.62 vdd. ss: swing_headroom_min_mv 34.3 (PMOS merge 34.9, follower sink 34.3), drift_room_min_pct −1.20. The lower density lowers the merges' Vdsat, the lower common mode gives the merges the room, and the wider followers give it back to the sinks. q_stop at ss rose less over the bands (17 to 19 instead of 16 to 21).
- attempt 3: attempt 2 with the V-to-I at 20 kΩ × res_scale. ss: drift_room_min_pct 2.66, swing_headroom_min_mv 33.8, every row met but the divider's. In the copy, tt missed q_stop_confirm_diff (2) and ff stopped on band 6's .op, both the bench's doing. With the fixed bench in this tree, ss gave the same figures again and tt met every row (drift room 6.58 %, Kvco/f 0.98 to 1.11 per volt), but at ff (`--corner ff`) the band 3 to 4 step was 10.81 % against the 10 % row, because q_stop fell from 16 to 15 between those bands and the swing with it (step_min 6.13 %, amp_min 156 mVpp, drift room 8.03 %). It also nearly doubles Kvco/f against the 0.58 per volt that the frequency plan and the pump's table were drawn for. The circuit was reverted. Of the three, it came closest: a next try would keep it and even out the ff step, for example with a trim unit that follows the band less at −40 °C.

## Answers to the review of the revised plan

The revised plan was reviewed once more before the second cut was built (findings RV-1 to RV-16). Each finding, what the second cut does about it and the run that shows it. "Bench" means the three corner runs of the table above.

| Finding | What the second cut does | Shown by |
|---|---|---|
| RV-1: the calibrated code lands 2 to 3 codes above the start threshold, so amplitude and band steps spread | The trim unit is a fourteenth to a seventeenth of the excess at tt (8 PMOS and 2 NMOS fins a code) and the calibrated code is q_stop + 10, so the quantisation of q_stop moves the swing by about 5 % instead of the 20 % or so of a 3-code margin. The logic must use a margin of 10 (see "Open points"). The steps still alternate between about 4 and 8 % where q_stop moves by one code between bands | bench: amplitude and least and largest step at each corner |
| RV-2: a calibration at one temperature is lost at the other | Not answered in this cut. The bench's temperature study (q_stop of every band and f at fixed codes at −40 and 125 °C) exists but was not run for this landing | none |
| RV-3: the coverage sum leaves out corners and the resistor pairing | The range is measured at the calibrated trim at the three corners, each with its res_scale, so the margin is read, not summed. The crossings (ss at −40 °C, ff at 125 °C and 0.665 V) were not run | bench: fmin and fmax at each corner |
| RV-4: the band 7 to 8 step spreads with the stage errors | Every leg is switched at its gate, and the drawn ratios were set from measured tail currents | bench: step_b7_8_pct |
| RV-5: large-signal latch at q = 31 | The comp nodes have no cross load and the PMOS path is about 0.3 of the NMOS path, so the d margin is 2.2 or more. Every band starts at q = 31 in the bench and must settle to a steady oscillation within 12 ns. While en is low the inner and comp pairs are shorted and the tank is held at the common-mode reference, so no offset survives a restart | bench: d_margin_min, f_q31 and amp_q31 of every band, the restarts in band 0 |
| RV-6: PMOS pair and follower sink headroom at ss, band 15 | 400-fin followers with 100-fin sinks, a 280-fin comp diode with no cross load and 960-fin NMOS merges lift the comp node's room. The .op margins now pass everywhere, but through the swing the PMOS merge misses at ss (see "Open points") | bench: headroom and swing figures by device |
| RV-7: a wider comp diode breaks the start-up | The comp cross was cut to 0 fins, as proposed | bench: d margin and start at every corner |
| RV-8: the .op with initial guesses cannot find the low state | The bench solves the .op from a low-state guess and ramps the supply from 0 V with en low in bands 0 and 15, and both must land within 10 mV of the .op's common mode. Two 1-fin clamps hold the tank up while en is low at 125 °C | bench: op_mismatch_mv |
| RV-9: the tank common mode within 5 ns of en is not measured, and the common-mode loop rings | The tank is held at the common-mode reference while en is low. The common mode is read in every band from 5 ns after en, and its loop's damping comes from the common-mode impedance | bench: cm_min_v, cm_max_v, cm_en_5ns_b0_v, cm_damping_min |
| RV-10: 2.5 ns holds against a 5.9 ns common-mode loop | The PMOS tail copies the inner loads' current, so the tuning no longer passes through the common-mode loop, and that loop now sits near 1 GHz with a damping ratio of 0.5 or more. The holds stay at about 2 ns. The V-to-I's own pole is measured by .ac | bench: cm_damping_min, vtoi_pole_mhz |
| RV-11: the buffer's mode grows with the tank at rest | The output buffer was changed in its own block (1 MΩ self-bias). The bench prints the fastest load resonance with the core off (rest_decay_mhz, positive when it decays). Real poles with en low are left out, because the divider's balanced .op is metastable | bench: rest_decay_mhz, other_decay_mhz |
| RV-12: decay near the stop code is slow and the divider may still count | Band 0 drops to q_stop − 1 from the calibrated oscillation and must decay to 10 % within 30 ns, and the divider must then be still. At ss it is not (see "Open points") | bench: decay_ns, divider_quiet_ns, divider_stop_ns |
| RV-13: the cost of the en-low runs and the −40 °C .op | Measured, not budgeted: 905 to 1092 s of core time a corner on a busy machine, with no .op fallback at any corner, −40 °C (ff) included | bench: core_s, op_fallbacks |
| RV-14: the d margin is not printed and the .ac starts at 10 MHz | The bench prints the d margin of every band, and the .ac runs from 1 kHz | bench: d_margin_min |
| RV-15: the replica sink doubles its current | The replica has its own 12-fin sink from the tail reference and 24-fin diodes, at the inner loads' density at half their current | circuits/vco.sp |
| RV-16: en pulse, bias mode and the V-to-I phase | The restarts use the sequencer's 4 ns en pulse, the bias runs with fast high as during calibration, and the V-to-I phase at 150 MHz is measured by .ac | bench: restart_running_ns, restart_rest_ns, vtoi_phase figures |

## Failures met in the second cut

- After the divide-by-2 and output buffer changed, the bench's transients in bands 2, 3 and 4 at tt stopped at 15 ps on a too-small time step at the bias block. They started with uic from the en-low .op, and with uic the devices' internal nodes start at 0 V, so the first step kicked the tank above 1 V. The transients now start from the same .ic lines without uic, which solves only the internal nodes around them.
- Without uic the supply-ramp check could not find its .op at 0 V supply against the divider's nodesets. Only the ramp runs with uic now, since everything starts from zero there.
- The new divide-by-2's preamplifier and latches are bistable, and every .op lands on their balanced solution, which is metastable (a real pole near +6.8 GHz with en low). Nodesets do not help, because gmin stepping loses them. The transients start the divider latched at its rest levels, and the load figure with the core off leaves real poles out.
- The same change of loads moved the VCO: at tt q_stop rose by one code (14 to 17 against 13 to 16) and the bottom of band 0 fell from 2.80 to 2.71 GHz.
- The transient check of q_stop fitted the envelope from 1 ns after en, but en's release kicks the tank (110 mVpp for about 1.5 ns in band 0 at tt, circuit of attempt 3). With the tank close to its threshold, the fit read a decay at q_stop + 1 and q_stop + 2 and put the transient q_stop two codes off. The fit now starts 3 ns after en.
- At ff (−40 °C) the .op at the calibrated code was tried only with the option that had balanced q = 31, and in band 6 of attempt 3 (below) that option failed (gmin and source stepping, then the transient .op). The bench now falls back on the other options, starting with that one, and still requires a balanced tank.

## First cut

The first cut (149 transistors) had the PMOS pair AC-coupled (6 fF, 60 kΩ), DC cross-coupled inner loads at 2.2 times the diode, equal diode and cross loads on the comp nodes, a PMOS triode trim with its gate at 0 V, 15 thermometer legs with a decoder, and PMOS tail steps switched by band2 and band3. At tt its bench found bands 0 to 4 dying within 30 ns, bands 12 and 13 latched with the tank at 0.12 to 0.15 V, band 8 below band 7, q_stop from 30 in band 5 to below 0 from band 8 up, and a span of 1.9 : 1. The causes, in the same order: a slow differential mode at 0.14 to 0.43 GHz from the AC coupling against nearly lossless comp nodes; a 168-fin PMOS tail that pulled the tank below the pair's threshold with nothing to restart it; PMOS tail steps that dropped the tank common mode; a trim whose unit did not follow the band current; and a 224-fin NMOS tail that left saturation in the upper bands. The bench also fed ib_vco from an ideal 20 µA / res_scale, which put the loop about two bands off at ss and ff. The second cut answers each of these with the DC-coupled PMOS path, the pull-ups and the held tank, a PMOS tail that copies the inner loads, a trim biased from a replica, a 1000-fin tail at low density, and the real bias block in every run.
