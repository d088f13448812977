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

Three things decided the rail's details.

- Most of the sink (Nch_sig, 5 fins) is on n0, so vch follows the control as well. With a fixed sink every stage lost 3 to 5 % of the control's relative swing at 125 °C, because the next diode's Vgs moved and the rail did not. With 3 fins on n0 the chain still lost 10 to 18 % of it at 125 °C against 4 to 5 % at −40 °C.
- Nch_pass is 9 fins, a compromise between two ends. At ss and 0.6475 V it runs in triode with chx near 0.07 V, and at ff and 125 °C in the lowest bands Nch_fb is close to triode (gm/gds about 3). A smaller pass or a bleed from vch to ground fixes ff and loses ss (a 10 kΩ bleed took ss band 11's relative control gain at 0.6475 V from 1.11 to 0.90 per volt), and a larger pass does the reverse. ff band 1 is where this shows, see "Open points".
- Ckick (40 fF from en_b to chx) pulls the pass gate down as en rises. Without it, at ss and −40 °C the sinks took about 4 ns to bring chx down from vdd, and the tank was still not running 5 ns after en, where the bench's drift runs expect a tone.

Without the rail the chain added −2.9 and +12 % from −40 to 125 °C in band 9 at tt, and 3.8 % of tail current for 17.5 mV of supply. With it the chain's supply part is about 0.5 %, mostly from the tail, whose Vds follows the 0.65 vdd common-mode reference.

While en is low, Nch_off pulls the pass gate to vdd and n0 is pulled down, so the chain is off.

## Band code

The band code is a cascade of four current mirrors between the reference and the tails. Bit k switches one extra leg of mirror k at its gate (a pass device and a pull-off device), so the leg sees the main device's Vds, and the leg multiplies the current by about 1.10^(2^k). The code needs no decoder, and every band step is a product of ratios above one, so the bands are monotonic by construction. On the rail the drawn ratios of band1 to band3 are close to the ratios the tail sees (tt, 25 °C, from the .op of each single-bit band on a4446f1).

| Stage | Main device (fins) | Switched leg (fins) | Drawn ratio | Measured |
|---|---|---|---|---|
| band0, NMOS, behind Rb0 | 36 | 10 | 1.278 | 1.100 |
| band1, PMOS | 20 | 5 | 1.25 | 1.209 |
| band2, NMOS | 18 | 10 | 1.556 | 1.488 |
| band3, PMOS | 18 | 21 | 2.167 | 2.106 |

band0's leg is drawn well above 1.10 because its stage is degenerated (see "Temperature law"), which compresses the step by about 1/(1 + x). band2's leg is drawn above 1.10^4, because q_stop usually steps up by one code where band2 turns on, and the calibrated code with it, which costs about 4 % of f. The last mirror feeds the tail reference, a 30-fin diode under a 29-fin replica of one pair device whose gate sits at the common-mode reference, so the reference sees about the tail's own Vds. The follower sinks, the common-mode loop's tail, the trim replica's sink and, through the replica, the pull-ups are mirrored from the same node, so everything in the core scales with the band.

## Loss trim and the calibrated code

Each of the five bits switches two triode devices in parallel across the inner nodes, both on while the bit is low, so q = 31 has the most negative conductance.

- A PMOS device (8 fins a unit) whose gate sits at von when on. von comes from a replica of two 24-fin PMOS diodes in series from vdd with a 12-fin sink from the tail reference, at the inner loads' density. The device's Vsg then follows the load's Vsg, and its conductance follows the load's gm over band and process.
- An NMOS device (2 fins a unit) whose gate is at vdd when on. Its Vgs is vdd minus the inner common mode, which is again the load's Vsg.

The unit is small: 31 − q_stop is 14 to 17 units at tt. The calibrated code is q_stop + 10, so the tank runs 10 to 11 units above its start threshold, and the quantisation of q_stop moves the calibrated excess by one unit in ten, about 5 % of the swing. The logic therefore needs a trim margin of 10 (its TRIM_MARGIN register is 3 bits wide today, see "Open points"). q_stop must stay at 21 or below, so that q_stop + 10 is a code.

## Common mode, enable and restart

The PMOS tail is two 120-fin devices with their gates on the inner nodes, so it copies the inner loads' current and follows band and control at once. It gives most of the comp current. The tank common mode is sensed by two 100 kΩ resistors and compared with 0.65 vdd by an NMOS pair (60 fins a side, 32-fin tail from the tail reference). The sense side's current feeds a 40-fin PMOS diode (cmd), which drives 40-fin devices straight into the comp nodes. A high tank raises the comp current and the NMOS merge current and pulls the tank down, even with the PMOS pair cut off. The loop is sized to sit near 1 GHz with a damping ratio of 0.43 to 0.5, and the bench reads the damping from the fitted poles of the tank's common-mode impedance. Band 0 is the least damped. When the tail reference went from 33 to 30 fins its damping at tt fell from 0.449 to 0.419, and the loop's tail (36 to 32 fins) and drivers (45 to 40 fins) were cut to bring it back to 0.434 (scratch small-signal runs).

Two 24-fin PMOS pull-ups with their gates on the trim replica's first diode (rt1) lift a tank with both pairs off, so there is no low state. They sat on p3 before, which is now referred to vch, not to vdd. Two 1-fin PMOS clamps with their gates on the sense node turn on only with the tank far below its common mode, and hold it up against the merges' leakage while en is low at 125 °C.

While en is low the chain rail is off and n0 and cmd are pulled off, so every mirror is off. The tank is held at the common-mode reference (outp at cmref, outn 20 mV lower at cmlo), and the inner and comp pairs are shorted, so en releases the tank from the same small imbalance every time and no offset survives a restart. The logic's restart holds en low for one reference cycle (4 ns), and the bench restarts with that pulse.

## V-to-I and Kvco

Each control input drives a 2-fin NMOS with 11 kΩ × res_scale in its source. The chain's nodes sit near 0.25 V and fall with temperature, too low for a saturated degenerated device at 125 °C, so each V-to-I drains into its own 16-fin PMOS diode on vdd, and a 7-fin copy of that diode feeds the chain. vcp's copy adds to n0, and vcn's copy takes from p0, which Np0m then subtracts at n0. Both copies see vdd less about 0.25 V, so a supply move changes both alike and the two changes cancel at n0. At zero difference the two currents cancel as well, so the band centre does not depend on the V-to-I.

The current per volt into n0 stays nearly flat over temperature (12.9, 12.6 and 12.5 µA/V at −40, 25 and 125 °C, tt, band 0, from .op runs at ±0.02 V in a scratch deck). The DC current of each side rises with temperature as the device's Vgs falls, and that offsets the fall of its gm. Kvco/f therefore goes as the current per volt over the current at n0, and whatever part of the temperature law sits ahead of n0 spreads Kvco/f by the same amount. No transconductance available here rises with the reference (a resistor holds its current per volt, a weak-inversion device falls as 1/T), so we keep the rise ahead of n0 small and put most of it behind n0, in the first mirror (next section). The pump's current follows the VCO's reference, so Icp × Kvco holds (bias notes).

## Temperature law

f at fixed codes holds when the tail current follows the law in the temperature budget below (0.835, 1 and 1.112 at −40, 25 and 125 °C, band 9, tt). In the second cut all of it came from the bias core's current, so Kvco/f fell with it (2.6 times). Now it comes from two places.

- The bias block's ib_vco is a copy of the core less a squarer's output X, which grows as about T^3.4. It rises 16 % from −40 to 25 °C and falls 9 % from 25 to 125 °C (tt: 16.1, 18.6 and 16.9 µA in its diode).
- Rb0 (3 kΩ × res_scale) degenerates the first mirror's output. Its drop is a fixed share of the current times R, and the Vgs it takes from the output device is worth less at high temperature, where n kT/q is larger. The stage therefore adds current as the die warms, about 2.5 % from −40 to 25 °C and 8 % from 25 to 125 °C (tail current with and without Rb0, tt, band 6, scratch .op runs), and it sits behind n0, where the control is already summed in.

With the whole law in ib_vco (attempt 1 under "Open points", ib_vco rising 24 % from −40 to 125 °C and no Rb0) Kvco/f spread 1.50 to 1.68 times over the range. The degeneration also compresses the control's relative swing by 1/(1 + x), with x = I R / (n kT/q) near 0.5, and less so at 125 °C, which flattens Kvco/f further. The V-to-I copies went from 4 to 7 fins to make up for that compression.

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
| chain rail | 5 |
| reference and its pull-down | 5 |
| V-to-I with its diodes and copies | 6 |
| band cascade (mirrors, legs, pass and pull-off devices, inverters) | 23 |
| tail reference | 2 |
| NMOS path (tail, pair, loads, merges) | 9 |
| PMOS path (followers, sinks, pair, comp diodes, merges) | 10 |
| PMOS tail | 2 |
| common-mode loop, pull-ups and clamps | 11 |
| reset switches | 4 |
| trim (3 replica, 20 driver, 10 units) | 33 |
| capacitors | 6 |
| total | 118 |

The first cut had 149. The bench prints the count (devices), and the project's row holds it to 120.

## Headroom

Every stack has three devices at most: tail, pair and load; PMOS tail, PMOS pair and comp diode; PMOS merge and NMOS merge; follower and sink; the two replica diodes and their sink; band3 leg, replica pair device and reference diode. The bench prints Vds − Vdsat of every current source and pair twice: at the .op of the calibrated code, and through the oscillation (the least Vds over the centre hold, with Vdsat from the .op, inverted from the model's vdseff). The least figures by device, over every band, in mV:

| Device | .op, tt | .op, ss | .op, ff | swing, tt | swing, ss | swing, ff |
|---|---|---|---|---|---|---|
| NMOS tail | 77.4 | 49.3 | 108 | 75.6 | 44.2 | 107 |
| PMOS tail (inner-load copy) | 88.1 | 40.5 | 131 | 81.8 | 37.5 | 125 |
| NMOS pair | 156 | 141 | 177 | 99.9 | 76.5 | 136 |
| PMOS pair | 138 | 86 | 180 | 83.5 | 35.3 | 137 |
| follower sink | 132 | 117 | 152 | 51.1 | 26.8 | 90.6 |
| PMOS merge | 138 | 80 | 186 | 69.6 | 6.81 | 134 |
| NMOS merge | 355 | 303 | 392 | 284 | 227 | 336 |

At ss every worst case through the swing is band 15, where the tank swings about 330 mVpp at q_stop + 10 = 30. The PMOS merge sits between vdd (0.665 V) and a tank node that peaks near 0.49 V, so 6.8 mV is left above its Vdsat, and the follower sink has 26.8 mV. Band 15 is not a used band at ss (the used bands are 4 to 11).

## The vco bench

benches/vco_bench.py is the command bench `vco`. Every run has the real bias block in it (pd low, fast high, as during calibration) and the real divide-by-2 and output buffer on the tank, with the wire loads of the top level. The control sits at 0.45 V common mode behind 15 kΩ × res_scale, the filter's R1. The bench runs in four parts at each corner, one ngspice session at a time, since signoff already runs a bench run on every core.

1. Small signal, every band. An .op with en low gives the point that every transient of the band starts from (by .ic, without uic). An .op with en high at q = 31 gives the d margin, and .ac runs of the differential tank impedance from 1 kHz to 30 GHz at q = 31, q = 15 and around the edge give the tank's modes by vector fitting. q_stop is the highest code at which the main pair decays, found from the fitted growth rates and checked at q_stop and q_stop + 1. Poles found with en low belong to the loads and are left out of the mode figures. A common-mode .ac at q = 0 gives the damping of the common-mode loop, and an .op at q_stop + 10 gives Vds − Vdsat of every current source and pair.
2. One transient session a band. en rises at q = 31 and the tank must reach a steady oscillation (this is the latch check at q = 31, and it gives f and amplitude at q = 31 for the coarse band search). The code then drops to q_stop + 10, and once the amplitude has settled the control is held at 0, +0.12 and −0.12 V for 1.5 ns each (0.5 ns to settle, 4.7 time constants of the V-to-I pole at its lowest, 1.5 GHz at ss), with f and amplitude read over the last 1 ns (or 4 cycles) of each hold. Transients take 50 steps a cycle, at most 4 ps, the loop deck's own step. The swing headroom is read in the centre hold.
3. Checks. Band 0 starts from en at q_stop + 10 for 30 ns, restarts from a 4 ns en pulse, drops to q_stop − 1 until the tank has decayed, and restarts again from rest. Bands 0, 8 and 15 confirm q_stop by the envelope slope at q_stop and q_stop + 1, each from a fresh start by an en pulse. Bands 0, 8 and 15 give the V-to-I response from an .ac of the control to the tail reference. Bands 0 and 15 ramp the supply from 0 V with en low, and also solve the .op from a low state (tank near 0 V), and both must land on the .op's common mode.
4. Temperature and supply. The 25 °C codes of the five used bands run again at −40 and 125 °C and at vdd ± 17.5 mV, each from its own operating point, with the bias block on its own supply source so that pushing splits into the parts through ib_vco and through the VCO (vco bench notes).

A run that stops short, a band whose run fails and a window with too few samples are each reported as a comment line with the band, and the other bands are still measured. The bench then exits non-zero, so every row of the corner stands unmeasured.

Kvco at each band's centre is the slope at 0 V of the parabola through the three control points. The drift room of a band is the fine range on each side, less half the step to the neighbouring band on that side (the band choice can leave the target that far from the centre), less the 1.6 % resolution of the 64-cycle count. It is what the control has left to follow drift at fixed codes.

## Results

Command: `signoff sim -j 1 signoff/rungyro.toml vco --corner C --out build/signoff/vco_C` for C = tt, ss and ff, on the circuits of commit a4446f1, run in a copy of the tree. The command log of each run (build/signoff/vco_C/spec/vco/C/command.log) also holds every band's figures. The core time is the bench's own count (core_s), with the machine shared by 6 to 9 runs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bottom of band 0 (GHz) | 2.8 | 2.41 | 2.91 | ≤ 3.9 (3.78 project) |
| top of band 15 (GHz) | 9.52 | 7.51 | 11.9 | ≥ 6.2 (6.39 project) |
| least overlap, 3.9 to 6.2 GHz (% of a band) | 70.7 | 61.6 | 74 | ≥ 10 |
| least band step (%) | 3.95 | 3.53 | 4.3 | ≥ 3 |
| largest band step (%) | 9.27 | 8.58 | 10.2 | ≤ 10 |
| least drift room (%) | 5.51 | 3.62 | 8.17 | ≥ 2 |
| least Kvco/f at a centre (1/V) | 0.938 | 0.7 | 1.28 |  |
| largest Kvco/f at a centre (1/V) | 1.17 | 0.936 | 1.5 |  |
| least swing, calibrated (mVpp) | 177 | 233 | 159 | ≥ 150 |
| least tank common mode (V) | 0.41 | 0.382 | 0.435 | ≥ 0.35 |
| largest tank common mode (V) | 0.438 | 0.412 | 0.458 | ≤ 0.48 |
| least q_stop | 11 | 14 | 13 | ≥ 4 |
| largest q_stop | 16 | 20 | 14 | ≤ 21 |
| largest q_stop change between bands | 1 | 1 | 1 | ≤ 1 |
| transient against small-signal q_stop (codes) | 0 | 1 | 1 | ≤ 1 |
| least d margin at q = 31 | 2.23 | 2.41 | 2.16 | ≥ 1.5 |
| least decay rate below 1 GHz (MHz) | 106 | 534 | 149 | ≥ 0 |
| least decay rate, other modes (MHz) | 106 | 534 | 149 | ≥ 0 |
| least common-mode damping ratio | 0.434 | 0.432 | 0.45 | ≥ 0.42 |
| least Vds − Vdsat, .op (mV) | 77.4 | 40.5 | 101 | ≥ 30 |
| least Vds − Vdsat through the swing (mV) | 51.1 | 6.81 | 90.6 | ≥ 30 |
| V-to-I −3 dB (MHz) | 436.2 | 227.3 | 999.5 | ≥ 150 |
| start, en to 90 % (ns) | 5.5 | 6 | 5.5 | ≤ 30 |
| envelope spread, last 10 ns of 30 (%) | 0.071 | 0.046 | 0.051 | ≤ 10 |
| decay to 10 % one code below q_stop (ns) | 6 | 12.5 | 4.5 | ≤ 30 |
| divider still at the end of the decay run (ns) | 6.67 | 0.118 | 8.79 | ≥ 2 |
| restart from oscillation, 4 ns en pulse (ns) | 3 | 5 | 2 | ≤ 30 |
| restart from rest (ns) | 3 | 5 | 2 | ≤ 30 |
| supply ramp and low-state .op against the .op (mV) | 0.936 | 5.03 | 0.0718 | ≤ 10 |
| f at fixed codes, largest drift at −40 or 125 °C (%) | 1.23 | 1.75 | 2.91 | ≤ 2 |
| Kvco/f, largest over least from −40 to 125 °C | 1.26 | 1.2 | 1.42 | ≤ 1.4 |
| supply pushing over Kvco | 0.601 | 0.931 | 0.739 | ≤ 1 |
| fine range left (%) | 4.74 | 1.55 | 2.71 | ≥ 1 |
| transistors in the VCO | 118 | 118 | 118 | ≤ 120 |
| core time of the bench (s) | 774 | 995 | 1203 |  |

The tuning curves are in doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png, made by benches/tuning_plot.py from the command logs above.

### Figures at the 25 °C codes

Each used band at its 25 °C calibrated code, from the same runs. Pushing is from settled operating points at vdd ± 17.5 mV with the whole IP supply moving, and its ratio is to Kvco at 25 °C at the same point. The fine range left is what the band's fine range keeps on each side after the calibration offset, the span over temperature and the drift for a 35 mV supply move.

| Corner | Band | q | f at −40 / 25 / 125 °C (GHz) | Drift at −40 / 125 °C (%) | Kvco/f at −40 / 25 / 125 °C (1/V) | Ratio | Pushing (GHz/V) | Over Kvco | Fine range left, low / high (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 22 | 4.065 / 4.054 / 4.064 | +0.26 / +0.25 | 1.310 / 1.068 / 1.064 | 1.231 | 2.60 | 0.601 | 7.15 / 4.74 |
| tt | 4 | 22 | 4.446 / 4.431 / 4.417 | +0.34 / -0.31 | 1.354 / 1.107 / 1.078 | 1.256 | 2.77 | 0.564 | 6.74 / 7.04 |
| tt | 6 | 23 | 5.006 / 5.007 / 4.956 | -0.01 / -1.01 | 1.336 / 1.097 / 1.084 | 1.233 | 2.94 | 0.536 | 7.35 / 5.06 |
| tt | 7 | 23 | 5.393 / 5.401 / 5.335 | -0.15 / -1.23 | 1.240 / 1.039 / 1.022 | 1.213 | 3.08 | 0.549 | 6.20 / 6.04 |
| tt | 9 | 24 | 5.887 / 5.947 / 5.969 | -1.02 / +0.37 | 1.285 / 1.073 / 1.074 | 1.197 | 3.13 | 0.490 | 8.11 / 4.82 |
| ss | 4 | 20 | 4.072 / 4.044 / 3.997 | +0.70 / -1.16 | 1.034 / 0.861 / 0.899 | 1.201 | 2.53 | 0.728 | 1.67 / 3.36 |
| ss | 6 | 21 | 4.619 / 4.604 / 4.524 | +0.32 / -1.75 | 1.000 / 0.843 / 0.848 | 1.186 | 3.18 | 0.820 | 2.28 / 2.45 |
| ss | 8 | 22 | 5.023 / 5.061 / 5.056 | -0.74 / -0.10 | 0.991 / 0.880 / 0.888 | 1.126 | 2.97 | 0.667 | 6.13 / 3.12 |
| ss | 9 | 22 | 5.415 / 5.469 / 5.466 | -0.98 / -0.04 | 0.938 / 0.810 / 0.822 | 1.159 | 3.40 | 0.769 | 3.03 / 3.78 |
| ss | 11 | 23 | 6.064 / 6.164 / 6.157 | -1.61 / -0.10 | 0.912 / 0.779 / 0.788 | 1.171 | 4.47 | 0.931 | 1.82 / 1.55 |
| ff | 1 | 23 | 4.033 / 4.053 / 4.171 | -0.50 / +2.91 | 1.415 / 1.170 / 0.999 | 1.416 | 3.50 | 0.739 | 4.77 / 2.71 |
| ff | 3 | 24 | 4.570 / 4.588 / 4.658 | -0.41 / +1.51 | 1.395 / 1.157 / 1.034 | 1.349 | 3.70 | 0.696 | 7.66 / 3.50 |
| ff | 4 | 24 | 4.989 / 5.006 / 5.059 | -0.34 / +1.06 | 1.444 / 1.213 / 1.075 | 1.344 | 3.93 | 0.648 | 6.98 / 5.51 |
| ff | 5 | 24 | 5.363 / 5.383 / 5.418 | -0.37 / +0.64 | 1.382 / 1.178 / 1.058 | 1.306 | 4.03 | 0.635 | 8.09 / 5.44 |
| ff | 7 | 24 | 6.198 / 6.212 / 6.158 | -0.24 / -0.88 | 1.376 / 1.179 / 1.103 | 1.247 | 4.35 | 0.593 | 8.57 / 6.86 |

The pushing of the 5 GHz band splits into the part through ib_vco (the bias block's supply moved, the VCO's held) and the part through the VCO (its own supply moved, the bias block's held):

| Corner | 5 GHz band | Pushing (GHz/V) | through ib_vco (GHz/V, over Kvco) | through the VCO (GHz/V, over Kvco) |
|---|---|---|---|---|
| tt | 6 | 2.94 | 0.28 (0.051) | 2.66 (0.485) |
| ss | 8 | 2.97 | 0.31 (0.069) | 2.66 (0.598) |
| ff | 4 | 3.93 | 0.32 (0.053) | 3.61 (0.595) |

Most of the pushing comes through the VCO, about 0.5 to 0.6 times Kvco. The part through ib_vco is about 0.05 to 0.07 times Kvco, since the bias core runs on its own rail.

### q_stop over temperature

q_stop of each used band at −40, 25 and 125 °C, from the bench's small-signal search in a scratch copy of its deck (`vb.small_signal_band`, the bench's own function, on the circuits of a4446f1):

| Corner | Band | q_stop at −40 / 25 / 125 °C | Calibrated code | Span (codes) |
|---|---|---|---|---|
| tt | 3 | 12 / 12 / 15 | 22 | 3 |
| tt | 4 | 12 / 12 / 15 | 22 | 3 |
| tt | 6 | 13 / 13 / 16 | 23 | 3 |
| tt | 7 | 13 / 13 / 16 | 23 | 3 |
| tt | 9 | 13 / 14 / 17 | 24 | 4 |
| ss | 4 | 10 / 10 / 15 | 20 | 5 |
| ss | 6 | 10 / 11 / 15 | 21 | 5 |
| ss | 8 | 11 / 12 / 16 | 22 | 5 |
| ss | 9 | 11 / 12 / 17 | 22 | 6 |
| ss | 11 | 12 / 13 / 18 | 23 | 6 |
| ff | 1 | 14 / 13 / 16 | 23 | 3 |
| ff | 3 | 14 / 14 / 16 | 24 | 2 |
| ff | 4 | 14 / 14 / 16 | 24 | 2 |
| ff | 5 | 13 / 14 / 17 | 24 | 4 |
| ff | 7 | 14 / 14 / 17 | 24 | 3 |

q_stop moves 3 codes at tt, 3 at ff and 5 to 6 at ss from −40 to 125 °C, against the 2 codes we aimed for. Most of the move is between 25 and 125 °C, where the loads' gm falls. The calibrated code still stays 5 or more codes above q_stop at every end, so no used band stops, but the swing at fixed codes changes with it, and that is part of the drift of f. The scratch searches took 168 s of core time a corner.

## Open points

The rows still missed on a4446f1, each with its best figure:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| vco_temp_drift (%) | ≤ 2 | 1.23 | 1.75 | 2.91 |
| vco_kvco_temp | ≤ 1.4 | 1.26 | 1.20 | 1.42 |
| vco_step_high (%) | ≤ 10 | 9.27 | 8.50 | 10.19 |
| headroom through the swing (mV) | ≥ 30 | 51.1 | 6.81 | 90.6 |
| divider still after the decay (ns) | ≥ 2 | 6.67 | 0.118 | 8.79 |

The last two were pending before this work and stay so.

Temperature drift and Kvco/f at ff. Both misses are in band 1, the lowest used band at ff, at 125 °C. In that band the rail carries the least current, so Nch_pass needs the least Vsg, chx rides high, and Nch_fb is close to triode (gm/gds about 3 in a scratch .op). vch then follows the supply more than n0, the chain's current rises with it at 125 °C (f +2.9 %), and the control's swing is compressed at 125 °C (Kvco/f 1.42 times lower than at −40 °C). The higher bands at ff hold (band 7: −0.24 and −0.88 %, 1.25 times). A smaller pass or a bleed from vch to ground mends band 1 at ff (scratch .op runs: a 10 kΩ × res_scale bleed took the spread of its relative tail gain per volt over temperature from 1.33 to 1.20 times), but at ss and 25 °C the pass is already in triode with chx near 70 mV, and the same bleed cost a fifth of ss's Kvco at 0.6475 V. The rail needs more room at one end than a single PMOS pass gives over the two corners. A pass whose size follows the band (for example a second pass leg switched off by the high band bits) is the next thing to try.

Band step at ff. q_stop falls from 14 to 13 in band 5 at ff, so band 5's calibrated code sits one unit lower relative to its threshold, its swing is smaller and its f higher, and the step from band 4 is 10.19 %. Attempt 2 (below), with the same chain and the common-mode loop as before, had q_stop 14 in every band from 0 to 13 at ff and no such step. The steps alternate between about 4 and 10 % wherever q_stop moves between bands, as in the second cut. A step where a higher bit turns on is that bit's ratio over the product of the lower ones, so band0's ratio cannot be cut alone. With band0's leg at 9 fins (1.092) the band 4 to 5 step at ff fell to 6.56 % and q_stop held at 14, but tt's band 3 to 4 step rose to 10.24 %. With band2's stage at 19 fins as well, tt met every row, while at ff q_stop fell to 13 in band 5 again (step 9.57 %) and band 0's small-signal search failed. The next try is the same pair of changes with that search's failure understood first, because band 0 itself barely moved.

Headroom through the swing and the divider after the decay were missed by the second cut as well, and what was found then still applies (next section). The PMOS merge's margin at ss in band 15 is now 6.8 mV, against 11.1 mV in the second cut.

The crossing ss at −40 °C was run only inside the temperature study, at the 25 °C codes. ff at 125 °C was run there at ff's own 0.735 V, and not at 0.665 V. The doubled wire loads were not run.

### The second cut's pending rows

Headroom through the swing. The swing at the calibrated code grows with the band (230 to 335 mVpp at ss), because q_stop rises with the band at ss (16 to 21), so the ten units of margin are a larger share of the excess in the upper bands, and the pairs leave weak inversion there. A smaller trim unit would lower every swing alike, and ff band 0 (168 mVpp) allows only 11 % less, which would bring the PMOS merge at ss to about 29 mV. The trim must rather track the band more closely at 125 °C.

Divider after the decay. At ss band 0 the tank one code below q_stop falls to 10 % in 10.5 ns but then decays slowly (about 19 ns time constant below 10 mVpp), and the divide-by-2 keeps toggling on it, with bursts of up to 12 edges a nanosecond at 10 to 20 mVpp, to the end of the 30 ns window. The trim would then read the stop one code too low, which costs one unit of the ten (5 % of swing). The divide-by-2's sensitivity to a small, slow input at ss is a matter for that block, and the bench prints the time from the code drop to the divider's last edge (divider_stop_ns) where it stops.

The trim margin of 10 needs the logic's TRIM_MARGIN register to be 4 bits wide, with 10 as its reset value. The re-trim step of the sequence then takes (10 + 5) probes instead of 8, about 0.5 µs more in the lock-time budget.

The crossings (ss at −40 °C, ff at 125 °C and 0.665 V), the doubled wire loads and the temperature study were not run.

#### Attempts at the second cut's missed rows

Each attempt changed circuits/vco.sp and ran `signoff sim signoff/rungyro.toml vco --corner ss`, first in a copy of the tree with the bench before the two fixes under "Failures met" (which touch neither row).

- attempt 1: V-to-I resistors 42 to 24 kΩ × res_scale. ss: drift_room_min_pct 1.63 (Kvco/f 0.62 to 0.65 per volt), swing_headroom_min_mv 10.6.
- attempt 2: inner diode and cross loads, PMOS merges and PMOS tail 1.5 times wider (150, 570, 720 and 180 fins), followers 600 fins, common-mode reference 0.65 to 0.62 vdd. ss: swing_headroom_min_mv 34.3 (PMOS merge 34.9, follower sink 34.3), drift_room_min_pct −1.20. The lower density lowers the merges' Vdsat, the lower common mode gives the merges the room, and the wider followers give it back to the sinks. q_stop at ss rose less over the bands (17 to 19 instead of 16 to 21).
- attempt 3: attempt 2 with the V-to-I at 20 kΩ × res_scale. ss: drift_room_min_pct 2.66, swing_headroom_min_mv 33.8, every row met but the divider's. In the copy, tt missed q_stop_confirm_diff (2) and ff stopped on band 6's .op, both the bench's doing. With the fixed bench in this tree, ss gave the same figures again and tt met every row (drift room 6.58 %, Kvco/f 0.98 to 1.11 per volt), but at ff (`--corner ff`) the band 3 to 4 step was 10.81 % against the 10 % row, because q_stop fell from 16 to 15 between those bands and the swing with it (step_min 6.13 %, amp_min 156 mVpp, drift room 8.03 %). It also nearly doubles Kvco/f against the 0.58 per volt that the frequency plan and the pump's table were drawn for. The circuit was reverted. Of the three, it came closest: a next try would keep it and even out the ff step, for example with a trim unit that follows the band less at −40 °C.

### Attempts at the rows of this work

Each attempt ran `signoff sim -j 1 signoff/rungyro.toml vco --corner C`, attempts 2 to 4 in a copy of the tree with that attempt's circuits, attempts 5 and 6 in this tree with `--out build/signoff/vco5_C` and `vco6_C`.

- Attempt 1, the third cut as it stood (e215e75, merged with main at b1aff26). tt met every row but vco_kvco_temp (1.54 in band 5). ff missed vco_kvco_temp (1.68, band 1), vco_temp_drift (2.28, band 1 at 125 °C) and vco_step_low (2.86, band 14 to 15). At ss the drift run stopped at −40 °C in band 4: the tank had no tone 5.2 ns after en, so the four new rows were not measured there (see "Failures met in the third cut"). Core time 773 s at tt and 991 s at ff.
- Attempt 2 (tt and ff only). The first mirror degenerated by Rb0 = 3 kΩ × res_scale (band0 stage 36 and 10 fins), V-to-I copies from 4 to 7 fins, the squarer's Nsq4 from 70 to 94 fins, the tail reference from 33/32 to 30/29 fins, Nch_pass 9 fins and Nch_sig 5 fins. tt met all four new rows (drift 1.30 %, Kvco/f ratio 1.24, pushing 0.595, fine range left 4.70 %), but the common-mode damping fell to 0.4185 against 0.42. ff gave a Kvco/f ratio of 1.404, a drift of 3.28 % (band 1 at 125 °C) and a least step of 2.88 %. Core time 660 s at tt.
- Attempt 3 (4ed507a). Attempt 2 with a 40 fF kick capacitor from en_b to chx beside Cch, and the common-mode loop's tail and drivers cut from 36 and 45 to 32 and 40 fins. The extra capacitance slowed the rail: the V-to-I pole fell to 142 MHz at tt and 76 MHz at ss, Kvco/f read 0.66 to 0.73 per volt at ss and 25 °C, and ss missed pushing (1.11) and the fine range (0.12 %). At ff a fitted mode at band 0 grew (−36.6 GHz) and the transient q_stop differed by 2, with a Kvco/f ratio of 1.46 and a drift of 2.91 %.
- Attempt 4 (a4446f1). Cch returned to en_b instead of the second capacitor, which keeps the kick and the rail's bandwidth. tt met every row, ss every row but the two pending ones, and ff missed vco_temp_drift (2.91 %), vco_kvco_temp (1.416) and vco_step_high (10.19 %, band 4 to 5, where q_stop fell from 14 to 13).
- Attempt 5 (vco_step_high at ff). band0's leg from 10 to 9 fins (drawn 1.25, 1.092 at the tail at tt against 1.100). At ff q_stop was 14 in every band and the band 4 to 5 step fell to 6.56 %, with the largest step 9.78 % (band 3 to 4). But the steps where band2 turns on rose, and tt missed vco_step_high with 10.24 % (band 3 to 4, 9.27 % in attempt 4). ss met every row but the two pending ones (steps 4.19 to 8.77 %). ff still missed vco_temp_drift (2.96 %) and vco_kvco_temp (1.422). The last session of the ss and ff runs (the supply pushing) read the circuit of attempt 6, see "Failures met in the third cut", so their pushing figures belong to neither attempt. Core time 807 s at tt, 1017 s at ss and 1034 s at ff.
- Attempt 6. Attempt 5 with the band2 stage's diode and main device from 18 to 19 fins (leg still 10, drawn 1.526, 1.464 at the tail at tt against 1.489), so that band2's ratio follows band0's. tt met every row (steps 3.32 to 8.86 %, drift 1.01 %, Kvco/f ratio 1.26, fine range left 4.33 %). At ff the bench failed. The small-signal search of band 0 found a growth rate that does not rise with the code, so band 0 had no calibrated code, the drift runs were skipped and every row of the corner stands unmeasured. The other bands ran, and q_stop fell to 13 in band 5 again. From their centre frequencies the band 4 to 5 step was 9.57 %, the largest of the measured steps. ss met every row but the two pending ones (steps 4.18 to 7.74 %, drift 1.62 %, Kvco/f ratio 1.21, pushing 0.92). Core time 693 s at tt, 878 s at ss and 675 s at ff (stopped early).

The circuit was returned to a4446f1, since no attempt held at every corner. vco_step_high at ff now has three recorded attempts (4 to 6) and stands pending with 10.19 % on the circuit left. Attempt 5 shows that the step can be brought under 10 % at ff by band0's ratio alone, but only if band2's follows it. Rows vco_temp_drift and vco_kvco_temp at ff stand pending with their best figures (2.28 % from attempt 1 and 1.404 from attempt 2). Neither attempt 5 nor 6 touched the rail, and attempt 5 left them at 2.96 % and 1.422.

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

## Failures met in the third cut

- At ss and −40 °C (the bench's temperature study) the tank was not running 5 ns after en. With Cch returned to vdd, the rail's sinks alone had to pull the pass gate down from vdd, and at that corner they carry about 1 µA, so the rail took about 4 ns to come up. Cch now returns to en_b, which falls as en rises and kicks chx down with it.
- A second kick capacitor beside Cch (attempt 3) slowed the rail's loop and the V-to-I pole fell below 150 MHz. One capacitor to en_b does both jobs.
- With the tail reference cut from 33 to 30 fins, the common-mode loop's damping in band 0 at tt fell from 0.449 to 0.419. Cutting the loop's tail to 32 fins and its drivers to 40 fins brought it to 0.434 (scratch small-signal run, then the bench).
- With 8 fins of Nch_sig and a 3-fin Nch_fb, band 6 at ff (−40 °C) settled on a tail current 5 % below its neighbours' trend in a scratch band sweep. The loop through n0, Nch_sig, vch and the reference's Vds has positive gain, and that much sink on n0 let it pick a second point. With 5 and 2 fins the sweep is monotonic at every corner.
- A scratch .op of the bench's deck at tt and −40 °C (band 0, en high, q = 0) once landed on a state with ib_vco at half its value (4.2 against 8.4 µA in the VCO's mirror), for a netlist whose DC part was identical to one that landed on the running state. The bias bench's .op and its start-up at −40 °C both land on the running state (8.73 µA), and every vco bench run landed there, but the bias block may have a second DC state at −40 °C. This was not followed up.
- With band2's stage at 19 fins (attempt 6), the vco bench's small-signal search in band 0 at ff stopped on a growth rate that does not rise with the code, although band 0's tail current moved by 0.2 % (tt, .op) and band 0 passed in attempt 5. This was not followed up.
- The bench's cell list includes circuits/vco.sp from the tree itself, not a copy. A circuit edited while a run is going is therefore read by every later session of that run. This happened to the last session of two runs of attempt 5. A change must wait until the runs on the tree have finished, or go in a copy of the tree.

## Failures met in the second cut

- After the divide-by-2 and output buffer changed, the bench's transients in bands 2, 3 and 4 at tt stopped at 15 ps on a too-small time step at the bias block. They started with uic from the en-low .op, and with uic the devices' internal nodes start at 0 V, so the first step kicked the tank above 1 V. The transients now start from the same .ic lines without uic, which solves only the internal nodes around them.
- Without uic the supply-ramp check could not find its .op at 0 V supply against the divider's nodesets. Only the ramp runs with uic now, since everything starts from zero there.
- The new divide-by-2's preamplifier and latches are bistable, and every .op lands on their balanced solution, which is metastable (a real pole near +6.8 GHz with en low). Nodesets do not help, because gmin stepping loses them. The transients start the divider latched at its rest levels, and the load figure with the core off leaves real poles out.
- The same change of loads moved the VCO: at tt q_stop rose by one code (14 to 17 against 13 to 16) and the bottom of band 0 fell from 2.80 to 2.71 GHz.
- The transient check of q_stop fitted the envelope from 1 ns after en, but en's release kicks the tank (110 mVpp for about 1.5 ns in band 0 at tt, circuit of attempt 3). With the tank close to its threshold, the fit read a decay at q_stop + 1 and q_stop + 2 and put the transient q_stop two codes off. The fit now starts 3 ns after en.
- At ff (−40 °C) the .op at the calibrated code was tried only with the option that had balanced q = 31, and in band 6 of attempt 3 (below) that option failed (gmin and source stepping, then the transient .op). The bench now falls back on the other options, starting with that one, and still requires a balanced tank.

## First cut

The first cut (149 transistors) had the PMOS pair AC-coupled (6 fF, 60 kΩ), DC cross-coupled inner loads at 2.2 times the diode, equal diode and cross loads on the comp nodes, a PMOS triode trim with its gate at 0 V, 15 thermometer legs with a decoder, and PMOS tail steps switched by band2 and band3. At tt its bench found bands 0 to 4 dying within 30 ns, bands 12 and 13 latched with the tank at 0.12 to 0.15 V, band 8 below band 7, q_stop from 30 in band 5 to below 0 from band 8 up, and a span of 1.9 : 1. The causes, in the same order: a slow differential mode at 0.14 to 0.43 GHz from the AC coupling against nearly lossless comp nodes; a 168-fin PMOS tail that pulled the tank below the pair's threshold with nothing to restart it; PMOS tail steps that dropped the tank common mode; a trim whose unit did not follow the band current; and a 224-fin NMOS tail that left saturation in the upper bands. The bench also fed ib_vco from an ideal 20 µA / res_scale, which put the loop about two bands off at ss and ff. The second cut answers each of these with the DC-coupled PMOS path, the pull-ups and the held tank, a PMOS tail that copies the inner loads, a trim biased from a replica, a 1000-fin tail at low density, and the real bias block in every run.
