# VCO design notes

The oscillator is the third-order complementary active inductor of "Design of a Phase Locked Loop with a new VCO topology through an active inductor" (sections 2.3, 2.3.1 and 2.4), closed on its own tank capacitors. This note is the plan for its second cut. The first cut failed its review (see "First cut" at the end), and every number below comes from the prototype runs listed in "Prototype runs" or is marked as an estimate. Nothing here has been run through the vco bench yet.

## Core

The core has three pairs of nodes, each loaded by off-state NMOS capacitors: the tank (outp, outn), the inner nodes and the comp nodes.

- NMOS path. The NMOS pair has its gates on the tank and drives the inner nodes, which carry a PMOS diode load and a DC cross-coupled PMOS load. A PMOS merge device with its gate on each inner node drives the opposite tank node.
- PMOS path. The PMOS pair is DC-coupled from the tank through two NMOS source followers. It drives the comp nodes, which carry an NMOS diode load and a smaller DC cross-coupled NMOS load, so the comp nodes are damped at every frequency. An NMOS merge device with its gate on each comp node drives the opposite tank node.

Both paths invert twice and cross over, so each is an inductor at the tank (L = C_node / (gm_pair gm_merge)). The negative conductance sits on the inner nodes only, and the loss trim sits across them.

Two things change against the first cut and against the block table of the rungyro architecture. The PMOS pair is no longer AC-coupled, because the coupling's high-pass is what lets a slow mode grow (next two sections). And every core device runs at low current density, 0.2 to 1.6 uA a fin over bands and corners, where gm/I stays within about 0.78 of its weak-inversion value over a 4 : 1 current span (device sweep S0: NMOS gm/I falls from 33.7 to 26.3 per volt between 0.25 and 1 uA a fin at tt, and from 25.6 to 20.3 at ss). Frequency then follows the band current as about I^0.75 instead of I^0.53, so a band current span of about 3.5 : 1 gives the 2.5 : 1 frequency span the corners need.

## Start-up conditions

With both paths DC-coupled the differential half-circuit is third order, as in section 2.3.1 of the reference. With G_t, G_i and G_c the net conductances of a tank, inner and comp node, C_t, C_i and C_c their capacitances, P_n = gm_pair gm_mp and P_p = k_f gm_pp gm_mn (k_f about 0.85 is the follower gain), its characteristic polynomial is a s^3 + b s^2 + c s + d with

- a = C_t C_i C_c
- b = G_t C_i C_c + G_i C_t C_c + G_c C_t C_i
- c = P_n C_c + P_p C_i + G_t G_i C_c + G_t G_c C_i + G_i G_c C_t
- d = P_n G_c + P_p G_i + G_t G_i G_c

Here G_i = g_d + g_ds + (31 - q) g_u - g_x, which is negative at q = 31, G_c = g_cd - g_cx + g_ds is positive, and G_t is the output conductance of the merges and the loads.

The two Routh-Hurwitz conditions then read as follows.

1. d > 0, that is G_c (P_n - G_t |G_i|) > P_p |G_i|. When it fails a real pole crosses into the right half-plane and the tank latches, which is the sign change of d that section 2.4 of the reference shows above its 100 kOhm adjust resistor. The trim only makes G_i less negative, so the condition must hold at q = 31, with margin, in every band and corner. The design rule is G_c at least 1.5 |G_i(31)| P_p / P_n.
2. bc > ad for a stable tank. Lowering q raises G_i by g_u a code, and q_stop is the highest code at which bc >= ad. Above it the complex pair is in the right half-plane and the tank starts. When the real pole lies well below the resonance, the pair's real part is about -(G_t/C_t + w_n G_i/C_i + w_p G_c/C_c)/2, with w_n = (P_n/C_i)/(P_n/C_i + P_p/C_c) and w_p = 1 - w_n.

So the start-up needs |G_i| above (C_i/w_n)(G_t/C_t + w_p G_c/C_c), and the latch sets in only above about G_c P_n/(P_p + G_c G_t). We set the PMOS path to about half the NMOS path's transconductance product (P_p near P_n/2: half the PMOS pair fins and current, merges mirrored up to balance the common mode), which keeps that window wide. In the linear model S6 with C = 370 fF on each node, P_n = 22.5e-6 S^2, P_p = 11e-6 S^2, G_t = 0.4 mS and G_c = 2 mS, the main pair grows at +204 MHz at G_i = -3 mS with the real pole at -151 MHz, the tank stops near G_i = -1.5 mS, and the latch lies beyond -3 mS.

## Slow modes

The first cut's slow mode comes from the AC coupling, not from a particular size. Below the coupling corner the PMOS path vanishes, so d loses its P_p G_i term, and the NMOS path's inductor, whose series resistance G_i/P_n is negative, looks like a large negative conductance at low frequency. In the linear model S6 (AC-coupled PMOS path, DC cross-coupled inner loads) a slow mode grows faster than the main pair in every case in which the main pair grows at all, for coupling corners of 30, 133 and 530 MHz and G_c from -1 to +2 mS. For example, with a 133 MHz corner, G_i = -2 mS and G_c = +0.5 mS the main pair grows at +35 MHz and a real mode at +197 MHz.

Band-limiting the inner cross-coupled loads (gates coupled through a high-pass) opens a window in the model, but in the prototype it makes a new mode. The cross pair and its coupling form a relaxation oscillator once the high-frequency negative conductance times the coupling time constant exceeds the node capacitance. In S2 (prototype I, inner and comp cross loads coupled at 500 MHz) a 0.41 GHz mode grew at +167 MHz at q = 31 in band 0 at tt, and it was gone at q = 0, so it belongs to the core. We therefore drop band-limiting and DC-couple the PMOS path instead.

With the DC-coupled path (prototype L, S3 with the vector fit S4 of the tank impedance at q = 31) no mode below 1 GHz grows at tt bands 0 and 15, ss bands 0 and 15, ff band 15, or ffhot (ff at 125 C and 0.665 V) bands 0 and 15. Two results show that condition 1 still needs its margin, though:

- At ff band 0 the fit shows a real pole at +48 MHz, so d < 0 at q = 31.
- At tt band 7 a transient at q = 31 (S5) grew to 243 mVpp in 5 ns and then fell into an offset state with 63 mVpp and no zero crossing of vd.

Prototype L has G_c too small for its inner cross loads. The second cut sizes the comp loads by the rule under condition 1 and shows d > 0 at q = 31 in every band and corner.

The loads on the tank have their own modes at their static point. With the VCO at rest, the output buffer shows a differential mode at 1.73 GHz that grows at +131 MHz (tt band 15, S4), and the mode is gone when the buffer is taken off the tank. The bench separates such modes by fitting the tank impedance once more with en low (core off, loads on) and discarding the poles found there.

## Band code

The band code is a cascade of four current mirrors between the reference and the tails. Bit k switches one extra leg of mirror k, and the leg multiplies the current by rho^(2^k). The code needs no decoder, and every band step is a product of ratios above one, so the bands are monotonic by construction. The V-to-I adds its current ahead of the cascade, so it is the same share of the current in every band.

| Stage | Main leg (fins) | Switched leg (fins) | Ratio | Switch |
|---|---|---|---|---|
| band0, NMOS | 30 | 3 | 1.10 | NMOS in the drain, 2 fins |
| band1, PMOS | 33 | 7 | 1.21 | NMOS in the drain, 2 fins |
| band2, NMOS | 28 | 13 | 1.46 | NMOS in the drain, 2 fins |
| band3, PMOS | 28 | 32 | 2.14 | gate pass device and pull-up, 1 fin each |

The band3 leg is switched at its gate because a drain switch would make a stack of four with the replica below it. The last mirror feeds the tail reference, a diode (87 fins) under a replica of one pair device (84 fins) whose gate sits at the common-mode reference, so the reference sees the tail's own Vds. In S1 (prototype E at tt) the tail carried 20.3 times the reference current in both band 0 and band 15, while the tail current span fell short of the design: 3.08 against 3.40 with rho = 1.085, because each mirror's output Vds moves with the band current. The second cut designs rho = 1.105 for about 1.095 in effect.

Small-signal resonance at q = 31 (S1, prototype G, same band scheme and densities):

| Corner | Band 0 (GHz) | Band 7 (GHz) | Band 15 (GHz) | Band 15 / band 0 |
|---|---|---|---|---|
| tt | 2.80 | 4.33 | 7.13 | 2.54 |
| ss | 2.38 | 3.61 | 5.83 | 2.45 |
| ff | 3.71 | 5.66 | 9.27 | 2.50 |
| ss, -40 C | 2.04 | 3.26 | 5.50 | 2.70 |
| ff, 125 C, 0.665 V | 3.44 | 5.10 | 8.14 | 2.37 |

The ss, -40 C row is from the same prototype with an NMOS-only trim, because the operating point of prototype G did not converge there. Prototype L gives 2.47 at ss, 2.53 at ff and 2.40 at ff, 125 C, 0.665 V.

Coverage needs the slowest top and the fastest bottom. The top of band 15 at ss must reach 6.39 GHz, so its centre must be at least 5.97 GHz with a +-7 % fine range. The bottom of band 0 at ff must stay at or below 3.78 GHz, so its centre must be at most 4.06 GHz. The ratio needed is therefore 1.47. The prototypes give 5.83/3.71 = 1.57 (G) and 4.77/3.05 = 1.56 (L), so about 6 % is left once the tank capacitors centre the span. The capacitors move f, but not this ratio. The absolute level must be set at the calibrated trim, not in small signal, because f falls as the amplitude grows: in S5 at tt band 7, f was 3.72 GHz at a few millivolts, 3.53 GHz at 107 mVpp and 2.91 GHz at 235 mVpp. As an estimate, the tank, inner and comp capacitors go from 15000 to about 7500 fins each, to be set by the calibrated-trim transients.

In prototype G the mean step from band 0 to 7 and from band 7 to 15 was 5.8 to 6.9 % at the five corner points of the table, and rho = 1.105 raises that by about 0.3 %. Single steps vary around the mean. The step from band 7 to band 8 switches all four legs at once, so it carries the sum of the four stages' ratio errors (about 2 % each from the Vds change, estimate) and is the one most likely to leave 3 to 10 %. Only the means come from runs so far, and the bench prints every adjacent step at every corner.

## Loss trim

Each of the five bits switches two triode devices in parallel across the inner nodes, both on while the bit is low, so q = 31 has the most negative conductance.

- A PMOS device (6 fins a unit) whose gate sits at von when on. von comes from a replica, two 24-fin PMOS diodes in series from vdd with a 25-fin sink mirrored from the tail reference, at the inner loads' current density. The device's Vsg therefore equals the load's Vsg, and its conductance follows the load's gm over band and process.
- An NMOS device (4 fins a unit) whose gate is at vdd when on. Its Vgs is vdd minus the inner common mode, which is again the load's Vsg, and its conductance falls with temperature.

Neither kind alone holds q_stop. With the PMOS kind alone (S1, prototype G) q_stop moved by 9 to 16 codes from -40 to 125 C at tt, because the unit rose by 19 to 32 % while the core's excess fell by up to 38 %. With the NMOS kind alone (S1, prototype G with an NMOS trim) the unit was 6.9 uS at ss, 15.2 uS at tt and 35.8 uS at ff in band 0 (tank-referred), and q_stop spread from 2 to 26 over the corners. The mix, 57 % PMOS and 43 % NMOS in conductance at tt, cancels most of the temperature term.

q_stop estimated from the tank conductance at resonance at q = 31 and q = 0 (S1, linear in the code; the trim draws no DC current, so it does not move the operating point):

| Corner | Prototype I, band 0 / 7 / 15 | Prototype L, band 0 / 7 / 15 |
|---|---|---|
| tt | 14.3 / 12.5 / 13.1 | (24) / (23) / 22.7 |
| ss | 12.5 / 11.0 / 12.9 | 24.0 / 23.9 / 24.3 |
| ff | 17.4 / 15.8 / 15.8 | 23.8 / not found / 23.6 |
| ss, -40 C | 12.6 / no operating point / no operating point | not run |
| tt, -40 C | no operating point / 12.9 / 12.9 | not run |
| tt, 125 C | 15.0 / 13.9 / 15.5 | not run |
| ff, 125 C, 0.735 V (temperature alone) | 18.0 / 17.2 / 18.6 | not run |
| ff, 125 C, 0.665 V | 18.9 / 17.6 / 18.7 | 24.8 / 24.6 / 24.6 |

Values in brackets are from the vector fit or the transient (S4, S5), where the conductance estimate picked a wrong crossing. In prototype I (AC-coupled) the spread over every corner and temperature is 11 to 19 codes, and at a fixed band and process q_stop moved by 0.1 to 2.8 codes from -40 to 125 C, against the 2 allowed. In prototype L (DC-coupled, more cross load) q_stop stays within 22.7 to 24.8 over bands and corners, and moves by 1.0 code between ff at -40 C and ff at 125 C and 0.665 V. The spread over bands is at most about 1.3 codes, so adjacent bands lie well within 1 code of each other. These are estimates for bands 0, 7 and 15 only. The bench gives every band.

The level of q_stop is chosen for the amplitude, as the next section shows. About 3 codes must be 35 to 40 % of the excess at q = 31, so the excess is sized to about 8 units and q_stop lands near 23. That leaves 4 codes below the limit of 27, and the 2-code spread of prototype L over corners fits inside it.

## Amplitude and power

In S5 (prototype L, tt, band 7) the tank at q = 24 grew from en with a time constant of about 3.3 ns, reached 50 mV at 19 ns after en and settled at 107 mVpp. At q = 28 it reached 50 mV about 5 ns after en and settled at 235 mVpp. The fit (growing at +161 MHz at q = 27, not at 23) and the transient place q_stop at about 23 for this band. Both amplitudes follow 107 mVpp times the square root of (q - q_stop), which gives about 185 mVpp at q_stop + 3. This is an estimate from one band at one corner. At q_stop + 3 the tank should reach 50 mV about 8 ns after en (estimate).

The supply current at tt band 7 was 2.45 mA with the bias block, divide-by-2 and buffer (S5), 1.7 mW in all. Of that the core takes about 1.4 mA (estimate), against the 5 mW allowed.

## Common mode, enable and start-up

The tank common mode is sensed by two 100 kOhm resistors and compared with 0.6 vdd (an 80k and 120k divider) by an NMOS pair (60 fins a side) whose tail (67 fins) is mirrored from the tail reference. The sense side's current feeds a 40-fin PMOS diode, and that diode sets the whole PMOS tail (500 fins). So the PMOS tail follows the same band cascade as the NMOS tail, and the loop's authority scales with the band. More tank common mode gives more PMOS tail current, more comp current and more NMOS merge current, which pulls the tank down.

Two PMOS pull-ups (24 fins each, mirrored from the third cascade node) source a few percent of the merge current into the tank. Without them the operating point of prototype B had a second solution with the tank at 0.09 V and the NMOS pair off, as in the first cut's bands 12 and 13. With 8-fin pull-ups (prototype F) an operating point found by a transient from zero at ss, -40 C still landed there (tank at 0.10 V), because the off PMOS tail's leakage matched them. With 24-fin pull-ups (prototypes G to L) every operating point that converged landed at a tank common mode of 0.40 to 0.46 V, but that transient check was not repeated. Below the NMOS pair's threshold the pull-ups are the only current into the tank, because the common-mode pair has then steered its whole tail away from the PMOS tail, so no second solution is left. In S5 the common mode reached 0.434 V 2 ns after en. With a small tank it rang by +-6 mV at about 170 MHz for the whole 30 ns. The second cut damps this loop and shows its phase margin from an .ac of the common-mode loop.

While en is low, the reference switch opens, the PMOS mirrors are pulled up, and the tail reference is pulled down. The tank is released with the NMOS pair 4 fins wider on one side. With no latched state left, the tank either oscillates or sits at its one operating point, so a restart by an en pulse works from any state. The bench shows this for a 0.3 ns en pulse from an oscillating state and from a decayed one.

## Headroom

Vds - Vdsat at q = 31 (S7, prototype L, with Vdsat from the model's vdseff as in the bias bench):

| Device | tt, band 15 | ss, band 15 | ff, band 0 | ss, -40 C, band 15 | ff, 125 C, 0.665 V, band 15 |
|---|---|---|---|---|---|
| NMOS tail | 77 | 48 | 154 | 58 | 58 |
| PMOS tail | 186 | 151 | 217 | 187 | 154 |
| common-mode pair tail | 99 | 77 | 162 | 74 | 88 |
| follower sink | 54 | 19 | 125 | 39 | 28 |
| trim replica sink | 70 | 77 | 157 | 22 | 77 |
| PMOS pair (its gm needs saturation) | 38 | -38 | 126 | 34 | -7 |

Three rows miss 30 mV in band 15 at the hot or slow corners. The follower sink and the PMOS pair share one cause: the followers shift the PMOS pair's gates too far down. The second cut doubles the followers to 200 fins (about 30 mV less shift, estimate) and widens the comp diodes so the comp nodes sit about 20 mV lower. The replica sink at ss, -40 C gets twice the fins at the same current. Every current source then keeps Vds - Vdsat >= 30 mV at ss, ff and both crossings, and the bench prints the least margin of each row. No stack has more than three devices: tail, pair and load; PMOS tail, PMOS pair and comp load; PMOS merge and NMOS merge; follower and sink; the two replica diodes and their sink; band3 leg, replica pair device and reference diode.

## V-to-I and Kvco

The V-to-I is the first cut's: an NMOS device (2 fins) with 40 kOhm x res_scale in its source on each control input, vcp adding to the reference and vcn subtracting from it. Relative change of the tail current per volt of vcp - vcn, from an .ac of the control to the tail reference (S8, prototype L):

| Corner and band | dI/I per V | -3 dB | Phase at 150 MHz |
|---|---|---|---|
| tt, band 7 | 0.825 | 794 MHz | -3.8 deg |
| ss, band 15 | 0.574 | 1259 MHz | -5.3 deg |
| ff, band 0 | 0.977 | 912 MHz | -3.9 deg |

The pole is well above 150 MHz. With f going as I^0.75, Kvco/f is about 0.62 per volt at tt (estimate, against 0.58). Over the corners it spreads as 1/T, because the degenerated V-to-I's share of the reference goes as 1/(I_bias R) and the bias makes I_bias R grow with temperature. The second cut sets the resistor for 0.58 at tt. The spread of about +-30 % is a loop-gain item for the model and the pump's table.

## Frequency over temperature and the bias

At a fixed band, trim and control, f rises with temperature (S1, prototype G):

| Corner | Band 0, -40 / 25 / 125 C (GHz) | Band 15, -40 / 25 / 125 C (GHz) |
|---|---|---|
| tt | 2.715 / 2.803 / 3.143 (+15.8 %) | 7.076 / 7.129 / 7.441 (+5.2 %) |
| ff, 0.735 V | 3.710 / - / 4.133 (+11.4 %) | 9.272 / - / 9.446 (+1.9 %) |

The cause is the bias current. It doubles from -40 to 125 C at tt (the band 0 tail went from 225 to 454 uA in S1), while a weak-inversion gm stays flat only if the current rises as the absolute temperature, which is 1.71 times over that range. The tank capacitors do not move with temperature: 22.6 aF a fin at tt, 21.1 at ss and 24.0 at ff, the same at -40 and 125 C (S9). This drift is far beyond the +-2 % of f that the frequency plan leaves for drift at a fixed calibration. It is not solved in this plan (see "Open points").

Between corners the real bias moves f by -15 % at ss and +32 % at ff in band 0 against tt (S1, prototype G), and that spread is what the band span above covers. q_stop follows the same bias through the trim replica, and the table under "Loss trim" is taken with the real bias block.

## Sizes

The sizes of prototype L, with the changes planned for the second cut in the last column.

| Devices (each side) | Fins | Reason | Second cut |
|---|---|---|---|
| reference mirror from ib_vco | 4 | 20 uA at tt from the bias's 4-fin diode | |
| reference diodes p0, n0 | 8, 30 | unity mirrors ahead of the cascade | |
| V-to-I | 2, 40 kOhm x res_scale | dI/I about 0.8 per volt at tt | resistor for Kvco/f = 0.58 |
| band cascade | see "Band code" | rho = 1.10 a band | rho = 1.105 |
| tail reference and replica pair device | 87, 84 | tail 11.5 times the reference, replica at pair density | |
| NMOS tail | 1000 | 0.3 to 1.0 uA a fin at tt | |
| NMOS pair | 480 (484 on outp) | low density for gm/I; 4 fins of start imbalance | |
| inner diode, inner cross | 100, 380 | -G_i sets the start-up and the trim range | as the d > 0 rule allows |
| PMOS merge | 480 | 1:1 mirror of the inner load | |
| source follower, sink | 100, 200 | about 0.85 gain, pole above 15 GHz | 200, 200 |
| PMOS pair | 240 | half the NMOS path, P_p near P_n/2 | |
| comp diode, comp cross | 150, 60 | G_c positive at every frequency | wider diode for d > 0 and headroom |
| NMOS merge | 480 | carries the PMOS merge current | |
| PMOS tail | 500 | set by the common-mode loop | |
| common-mode pair, tail, diode | 60, 67, 40 | authority follows the band | damping added |
| tank pull-ups | 24 | no all-off operating point | |
| trim units, PMOS and NMOS | 6 and 4 per code | see "Loss trim" | excess about 8 units |
| trim replica diodes, sink | 24, 24, 25 | inner load density | sink 50 |
| capacitors, tank, inner and comp | 15000 each | f level | about 7500 each (estimate) |

## Device count

| Group | Transistors |
|---|---|
| enable inverter and pull-downs | 4 |
| reference and V-to-I | 8 |
| band cascade and tail reference | 18 |
| NMOS path (tail, pair, loads, merges) | 9 |
| PMOS path (followers, sinks, pair, loads, merges) | 12 |
| common-mode loop and pull-ups | 8 |
| trim (10 devices, 20 driver devices, 3 replica) | 33 |
| capacitors | 6 |
| total | 98 |

The first cut had 149, so the loop deck drops from about 360 to about 310 devices. The budget for the second cut is 120 transistors.

## The vco bench

Every run uses the real bias block with pd low and fast high, and the real divide-by-2 and buffer with their own bias on the tank. The bench runs in three parts at each corner.

1. Small signal, every band. An .op with en high (initial guesses on the core nodes, with source stepping when gmin stepping fails) and an .ac of the differential tank impedance from 10 MHz to 20 GHz at q = 31 and q = 0. A vector fit of the impedance gives every natural frequency seen at the tank and its growth rate. Poles also found with en low belong to the loads and are dropped. The bench prints the fastest growth below 1 GHz at q = 31 (must be negative), and the static coefficient d through the real poles (none in the right half-plane). q_stop is the code at which the main pair's growth changes sign, from the two end points (the trim is linear in small signal) and checked by fits at q_stop and q_stop + 1. That makes 4 .ac runs a band, 64 a corner, at about 2.5 s each (estimate from the S1 runs), or 2.7 minutes.
2. One transient session a band at the calibrated q = q_stop + 3. en rises at q_stop + 6, and after 6 ns the code drops to q_stop + 3. After 8 ns of settling, the control is held at 0, +0.12 and -0.12 V for 2.5 ns each, reading f and amplitude over the last 1.5 ns of each hold. That is 21.5 ns a band at 2 ps steps, about 27 s at the cost measured in S5 (31 ns of the prototype with its loads in 39 s), so 7.2 core-minutes for 16 bands.
3. Checks. The worst band starts from en at q_stop + 3 over 30 ns and must keep its envelope within 10 % over its last 10 ns. The same band one code below q_stop must decay within 30 ns. Bands 0, 8 and 15 confirm the small-signal q_stop within one code by the envelope slope over 10 ns at q_stop and q_stop + 1, and a 0.3 ns en pulse restarts the tank. That is about 2.3 core-minutes.

That comes to about 12 core-minutes a corner, or 6 minutes on two cores. The bench prints fmin_ghz, fmax_ghz and overlap_pct with every adjacent step, Kvco at the ends and the centre, q_stop by band, the least amplitude, the least Vds - Vdsat and the slow-mode growth, and it exits non-zero when any run fails. The loop's own band search uses the same deck with the real bias.

## Open points

- Condition 1 at q = 31 is not yet met everywhere (ff band 0 and the tt band 7 transient in prototype L). The comp loads must be resized and d > 0 shown in every band and corner.
- The amplitude at q_stop + 3 (about 185 mVpp) is inferred from two transients in one band at tt. The hot, slow corner with the largest density is the weak case.
- f rises by 2 to 16 % from -40 to 125 C at a fixed calibration, with the real bias. Holding lock over temperature needs either a bias current that rises only as the absolute temperature (a change to the bias block) or a recalibration on loss of lock.
- Kvco/f spreads as 1/T over the corners (0.57 to 0.98 dI/I per volt).
- The operating point at -40 C often fails with NaN in the first Newton step and needs source stepping, which takes one to several minutes a band. A faster start is still needed.
- f falls by up to 22 % with amplitude, so the band plan, Kvco and the model's f(band, q, control) must come from calibrated-trim transients.
- The buffer's own growing mode at 1.73 GHz with the tank at rest is a property of the cml2cmos block.

## Prototype runs

The prototypes are scratch decks, not part of the repository: the core subcircuit at each stage of this plan, with the real bias block (circuits/bias.sp, pd and fast low, so ib_vco comes through its filter), the control at 0.45 V through 15 kOhm x res_scale, the divide-by-2 and buffer on the tank with 2 fF of wire, and the corner lines of the limits (ss, -40 C and ff, 125 C, 0.665 V for the crossings).

| Run | What it is |
|---|---|
| S0 | one NMOS and one PMOS fin, Id against Vgs at Vds = 0.3 V, five corners |
| S1 | .op and .ac of the differential tank impedance (0.5 A injected into outp and drawn from outn) in bands 0, 7 and 15 at q = 31 and q = 0; resonance where Im(Y) crosses zero and G = Re(Y) there |
| S2 | S1 and a vector fit on prototype I (inner and comp cross loads coupled at 500 MHz) |
| S3 | S1 on prototype L (DC-coupled PMOS path, hybrid trim) |
| S4 | vector fit of the S3 impedances; the same with the buffer or the divider taken off |
| S5 | transient of prototype L at tt, band 7, from .op with en low, en rising at 1 ns, 2 ps steps, q = 24, 28 and 31 |
| S6 | linear model of the differential half-circuit (tank, inner, comp and the coupling node) with the conductances and gm of S1 at tt band 0 |
| S7 | .op of prototype L with Vds and vdseff of each current source |
| S8 | .ac from vcp - vcn to the tail reference, scaled by the tail's gm/I |
| S9 | .ac of a 1000-fin off-state NMOS capacitor at 0.43 V, seven corner and temperature points |

Prototypes A to L differ as follows. A had the first cut's densities, the cascade band code, an NMOS trim and cross loads coupled at their gates and biased to their own drains. B biased the cross gates from a replica, C from the inner common mode, and C added the pull-ups. D raised the band ratio, and E lowered the density and added the replica tail reference. F grew the capacitors, G had the PMOS trim and larger pull-ups, H more cross load, I the hybrid trim, and J a higher inner coupling corner with damped comp nodes. K and L have the DC-coupled PMOS path, and L more inner cross load.

## First cut

The first cut (circuits/vco.sp as committed, 149 transistors) had the PMOS pair AC-coupled (6 fF, 60 kOhm), DC cross-coupled inner loads at 2.2 times the diode, equal diode and cross loads on the comp nodes, a PMOS triode trim with its gate at 0 V, 15 thermometer legs with a product-term decoder, and PMOS tail steps switched by band2 and band3. Its vco bench at tt (`python3 benches/vco_bench.py --corner tt`, 759 s on two cores, bias stand-in of 20 uA / res_scale) measured the following.

| Band | q_stop | f at centre (GHz) | f over the control (GHz) | least mVpp |
|---|---|---|---|---|
| 0 to 4 | | no steady start, or lost in the trim steps | | |
| 5 | 30 | 4.410 | 3.856 to 4.852 | 81 |
| 7 | 14 | 5.048 | 4.714 to 5.347 | 140 |
| 8 | 2 | 4.996 | 4.636 to 5.308 | 140 |
| 11 | below 0 | 5.893 | 5.507 to 6.206 | 186 |
| 12, 13 | | latched at the start | | |
| 15 | below 0 | 6.697 | 6.129 to 7.144 | 214 |

At ss the same bench reached 5.18 GHz at the top of band 15, and ff was not run. It failed for these reasons.

- A slow differential mode at 0.14 to 0.43 GHz grew at q = 31. Band 0 reached 76 mVpp at 16 ns and died by 30 ns, band 5 sagged from 167 to 133 mVpp, and ff band 9 collapsed after 11 ns. The AC-coupled PMOS path against nearly lossless comp nodes is the cause, as the section on slow modes explains.
- q_stop ran from 30 in band 5 to below 0 from band 8 up. The trim's gate at 0 V gave a fixed unit while the core's excess grew 3.3 times over the bands.
- The band current spanned 3.3 : 1 and f only 1.9 : 1, because the first cut ran at higher density (f as I^0.56) and its 224-fin NMOS tail left saturation in the upper bands (59 mV across it in band 15).
- Band 8 ran 1 % below band 7, because the PMOS tail steps dropped the tank common mode.
- Bands 12 and 13 settled with the tank at 0.12 to 0.15 V and 1 to 3 uA, because the 168-fin PMOS tail pulled the tank below the pair's threshold and nothing restarted the core.
- The bench fed ib_vco from an ideal 20 uA / res_scale, which moves against the real bias block: about two bands off at ss and at ff.
