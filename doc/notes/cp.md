# Charge pump and loop filter

## Charge pump

The pump (circuits/cp.sp, 85 transistors) is a differential pump with four switched current sources. UP turns on a PMOS source into outp and an NMOS sink on outn, and DN does the reverse. Every source and sink has its switch at the rail, so the switch's gate charge goes into the supply and never reaches the filter. Each rail switch is wider than what it switches, so the node between them stays below the gate line while the switch is off (see "Time step too small at ff, 125 °C" below).

The pump puts no continuous current into the filter nodes of its own. The common mode is held by steering the pump's own PMOS sources, so it is corrected only while the pump conducts.

### Current setting

Icp is set by the NMOS sinks, which copy the bias block's ib_cp line directly.

1. ib_cp is the gate of a stacked NMOS pair in the bias block, 1.25 µA per fin over an always-on copy of the sink switch.
2. Each sink is a binary bank of stacked pairs (1, 2, 4 and 8 fins) with an icode switch on the drain side, over its 16-fin rail switch, so Icp = icode × 1.25 µA with no fold between the bias and the filter.
3. A third bank of the same kind (the DAC) feeds the PMOS source line. One eighth of its reference is a plain diode; the other seven eighths drain 60 mV lower, through Rlift, so they see the Vsd that a pump source sees at the common mode. A plain diode sits at its Vsg, which falls by 0.12 V from −40 to 125 °C and moves its copies by up to 20 %.
4. The pump sources are stacked pairs (192 + 192 fins) at 5/8 of the reference line.

Stacked pairs (two devices on one gate) halve the DIBL error of every mirror here, at no cost in headroom in subthreshold.

### Common mode

The reference is a resistive divider at 0.643 vdd, so the target is 0.450 V at tt, 0.428 V at ss and 0.473 V at ff. Two NMOS pairs each compare one output with the reference, so the sensed CM stays right while the outputs sit 120 mV apart. The vref halves draw current from the PMOS reference line, so a low CM makes the sources stronger. The tails are a copy of that same line (0.8 of it in all), which makes the CMFB's authority proportional to Icp, from −20 % to +33 % of the source current, and zero at icode 0.

In lock the sources and sinks conduct only for the PFD's reset overlap (about 55 ps in 4 ns), so the CM loop is slow there. What it has to correct is the difference between the PMOS and NMOS currents, which is a few percent, plus the leakage of the switches.

### Hold and precharge

While hold is high:

- a transmission gate (32 + 16 fins) shorts outp to outn;
- a second divider with the same ratio (1.2 k and 2.16 k, about 200 µA, switched at both rails) drives both outputs through transmission gates;
- the filter shorts R1 on each side (circuits/filter.sp), so C1 is charged directly and not through R1 C1 (0.12 µs per e-fold);
- the DAC is cut off and the source line pulled to vdd, and the sinks are cut off by a series switch, because the PFD holds DN high while the reference is held.

The precharge needs neither the bias nor the CMFB, so it starts with the supply and hold.

### icode 0

At icode 0 a chain of four PMOS devices on the icode bits pulls the source line to vdd, the tails follow it to zero, and the sink banks are open. Without the chain the line floated 25 mV below vdd and the sources leaked 20 nA into the filter at tt. At 125 °C the DN source stack still leaks about 2 µA through its closed rail switch while DN is held high, which moves a preset control by 8 to 9 mV in 40 ns (see the results). This is an open point for the loop bench's pre-roll.

### Ports

| Port | Direction | Notes |
|---|---|---|
| up, upb, dn, dnb | in | from the PFD, CMOS levels |
| outp, outn | out | filter nodes, vcp and vcn |
| icode0..3 | in | static, Icp = icode × 1.25 µA |
| hold | in | high: outputs shorted and precharged to the CM, pump off |
| ib_cp | in | gate line of the bias block's ib_cp diode |

## Filter

Each side of circuits/filter.sp is R1 = 15 kΩ in series with C1 = 8 pF to vss, with C2 = 0.4 pF from the node to vss. Every value is scaled by res_scale or cap_scale. At tt the zero is at 1.33 MHz and the pole at 27.9 MHz. A transmission gate (16 + 8 fins) across each R1 conducts while hold is high, so the filter now has the ports outp, outn, hold, vdd and vss. Its off leakage lies across R1 and does not reach vss.

## The cp bench

benches/cp_tb.sp is a deck bench of the sign-off (`signoff sim signoff/rungyro.toml cp --corner C`) with the real bias block and the real filter.

- Icp: UP (then DN) held on, the control held 2 dv apart by a floating source (dv = ±0.06 V) and its common mode left to the CMFB. KCL then makes push and pull equal, so the current in the source is the Icp the loop sees. icp_r_err_pct is the largest |Icp·res_scale/10 µA − 1| of the four cases at icode 8. cm_err_mv is the largest distance of the CM from the reference in those cases.
- vds_margin_mv is the least Vds − vdssat (BSIM-CMG) of the conducting source stack, the conducting bit-3 sink pair, the DAC's bit-3 pair, a CMFB tail and the tail copy, in those cases.
- Precharge: hold high from the start, filter from 0 V, DN held high; the largest distance of outp, outn, c1p and c1n from the reference at 200 ns (when the band search starts) and at 3.3 µs (the latest hold release).
- Release: hold falls at 20 ns with the filter at the reference; release_cm_step_mv is the CM move over the next 40 ns.
- Pre-roll: icode 0, hold low, DN held high, filter preset 60 mV apart for 40 ns; then icode 8, and the DN current 1 and 3 ns after the step against its value at 4 ns.

### Results

Each column is one run of `signoff sim signoff/rungyro.toml cp --corner C` with the `--at` shown.

| Figure | tt | ss | ff | tt, −40 °C | tt, 125 °C | ss, −40 °C |
|---|---|---|---|---|---|---|
| icp_r_err_pct (limit 10) | 1.75 | 9.57 | 2.15 | 4.47 | 3.05 | 9.71 |
| cm_err_mv | 8.2 | 20.4 | 7.1 | 9.8 | 25.1 | 14.8 |
| vds_margin_mv (limit 30) | 89.5 | 33.9 | 111.3 | 84.4 | 42.9 | 54.0 |
| hold_err_200ns_mv | 1.73 | 3.58 | 0.89 | 1.28 | 1.87 | 2.44 |
| hold_err_release_mv (limit 5) | 1.68 | 2.70 | 0.90 | 1.25 | 1.81 | 1.67 |
| hold_power_uw | 138.5 | 108.0 | 181.0 | 139.3 | 138.6 | 108.8 |
| release_cm_step_mv | −4.7 | 0.6 | −7.2 | −6.6 | 0.4 | −6.5 |
| icode0_diff_drift_mv (40 ns, from 60 mV) | −0.13 | −7.59 | −0.003 | −0.002 | −8.86 | −0.002 |
| icode0_cm_drift_mv | 0.08 | 5.47 | −0.001 | 0.000 | 6.14 | 0.000 |
| icode_step_1ns_pct | −29.7 | −12.3 | −44.4 | −67.1 | −4.8 | −70.4 |
| icode_step_3ns_pct | 4.0 | 0.9 | 6.2 | 6.3 | 1.2 | 4.0 |
| power_dn_uw, DN on at icode 8 | 35.7 | 27.1 | 43.9 | 33.2 | 36.1 | 25.6 |
| core time (s, wall clock of the run) | 19.5 | 19.6 | 14.4 | 17.8 | 13.6 | 15.7 |

At ff and 125 °C (`--corner ff --at temp=125`): icp_r_err_pct 5.73, cm_err_mv 28.7, vds_margin_mv 52.4, hold errors 0.98 and 0.98 mV, icode0 drift −10.1 mV (differential) and 6.7 mV (CM), 13.7 s.

At ff, 125 °C and 0.665 V, `signoff sim ... --corner ff --at temp=125 --at vdd=0.665` stops with "SIGNOFF ERROR: bias has no schematic" (also with the two --at in the other order), so that crossing was run by ngspice on the same deck with the header that signoff writes (ff models, .temp 125, vdd 0.665, res_scale and cap_scale 0.85). It gave icp_r_err_pct 6.40, cm_err_mv 25.9, vds_margin_mv 32.4, hold errors 1.25 and 1.25 mV, and then the pre-roll run stopped at 45.03 ns, on the UP edge, with "Timestep too small" at node xbias.pdb. That crossing is therefore still failing (next section).

## Mismatch: spur and static phase offset

The plan for the mismatch bench (benches/cp_mismatch.py, a command bench over seeds 1 to 30) is below; the bench is not built yet.

- Every device of the pump and the PFD gets delvtrand = vt_sigma_fin1/√nfin × a seeded Gaussian.
- Run 1: ref and fb edges together into the real PFD, pump and filter at the CM. The net differential charge per reference cycle, q = (q_outp − q_outn)/2, gives the static phase offset q/Icp that the loop settles to.
- Run 2: fb moved by that offset, so the net charge is zero. The component of vcp − vcn at 250 MHz over whole cycles, A1, gives the reference spur 20·log10(Kvco·A1/(2·fref)) with Kvco = 0.58 f per volt at 5 GHz.
- The bench prints the worst seed of each (rows: ≤ −40 dBc and ≤ 20 ps).

With continuous currents gone, the charge that mismatch leaves is made only during the reset overlap, and the loop cancels it within the same 60 ps, so the ripple it leaves at 250 MHz is small. The leakage of the off rail switches at 125 °C is continuous, though, and its mismatch is not yet measured.

## Time step too small at ff, 125 °C, 0.665 V

The earlier pump's bench stopped at the first UP edge at this crossing. The same stop came with gear integration, with 100 fF more on ib_cp, with the real bias block in place of the bench's stand-in (the node named was then the bias block's pdb), and with icode 15 instead of 8. It went away when the kit's gate-tunnelling model (igcmod) was switched off for the UP sink alone, or with a 1 ps step. The UP sink's source node floated above its gate while the switch was off (leakage at 125 °C), so at every UP edge the sink's Vgs passed through zero, where that model has a kink, and Newton failed. The new rail switches are wider than the devices they switch, so that node stays below the gate line.

That was not enough: the new pump's bench still stops on the UP edge at this crossing (above), again naming pdb. The node named is not where the trouble is (pdb is a static node there), so the next step is to switch igcmod off device by device in a copy of the model card, as was done for the earlier pump. The crossing stays failing until then.

## Design notes

| What failed | Cause | Fix |
|---|---|---|
| 1σ of one CM keeper gave −36.5 dBc of spur and 230 ps of offset | the CMFB used continuous keeper currents into the filter nodes | CMFB steers the pump's own PMOS sources; no continuous current into the filter |
| Filter CM took 3 to 5 µs from 0 V | only the CMFB slewed it | hold drives the outputs from a low-impedance divider and the filter shorts R1 |
| Icp 19 % low cold at ss and 31 % high hot at ff with an ideal reference | plain diodes at Vsg feeding copies at a fixed Vsd; DIBL and Vsg both move with temperature | sinks copy the bias line directly, stacked pairs everywhere, lifted PMOS reference; ib_cp from a PTAT plus a CTAT current |
| First CMFB (vref halves draining from the NMOS reference) took 3 µA instead of 1.25 at ff, 125 °C | the vref devices had 20 mV across them there | CMFB moved to the source line, with its own matched drains |
| Pull 15 to 30 % above push at 125 °C | the follower put the NMOS reference drain at 0.30 V against 0.47 V at the sinks | NMOS side rebuilt as binary banks on ib_cp |
| CM settled 50 mV off at ff, 125 °C | CMFB gain too low for the PMOS error left | tails raised to 0.8 of the source line |
| Sources leaked 20 nA into the filter at icode 0 | the source line floated 25 mV below vdd | PMOS chain on the icode bits pulls it to vdd |
| Bias's new Vsg loop rang and stopped long runs (node named pdb) | loop with no dominant pole | 50 fF on its gain node |
| Long runs stopped at the hold edge | 5 ns steps across the edge | release tested in a short run with 20 ps steps |
| Operating point at icode 15 does not converge at ff | not found | icode 15 left out of the bench; listed below |
| Bench stops on the UP edge at ff, 125 °C, 0.665 V | not found for the new pump (above) | not fixed |

## Open points

- Icp at icode 15 is not measured: the operating point does not converge at ff. At tt an earlier cut read 4.5 % and at ss 13.7 % from 18.75 µA/res_scale, so the lift that serves icode 8 is not right for icode 15.
- At 125 °C the DN source leaks about 2 µA while DN is held high at icode 0, which moves the preset control by 8 to 9 mV in 40 ns.
- The CM sits up to 25 mV from 0.643 vdd with the control at ±60 mV.
- After a step from icode 0 the pump current is 30 to 70 % low 1 ns later and within 6 % after 3 ns.
- The mismatch bench is not built.
- The bench still stops at ff, 125 °C, 0.665 V.
