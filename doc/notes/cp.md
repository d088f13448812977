# Charge pump and loop filter

## Charge pump

The pump (circuits/cp.sp, 125 transistors and two capacitors) is a differential pump with four switched current sources. UP turns on a PMOS source into outp and an NMOS sink on outn, and DN does the reverse. Every source and sink has its switch at the rail, so the switch's gate charge goes into the supply and never reaches the filter.

The rail switches are driven by the pump's own inverters from the PFD lines, so the PFD sees one small gate on each line. Each driver is an inverter whose far rail is the pump enable pe (or its complement), so it can turn its switch on only while pe is high. pe is low in hold and at icode 0, and then the pump is off whatever up and dn do.

The pump puts no continuous current into the filter nodes of its own. The common mode is held by steering the pump's own PMOS sources, and in lock also by a correction sink on each output that conducts only in the reset overlap, so it is corrected only while the pump conducts.

### Current setting

Icp is set by the NMOS sinks, which copy the bias block's ib_cp line directly.

1. ib_cp is the gate of a stacked NMOS pair in the bias block, 1.25 µA per fin over an always-on copy of the sink switch.
2. Each sink is a binary bank of stacked pairs (1, 2, 4 and 8 fins) with an icode switch on the drain side, over a 32-fin rail switch, so Icp = icode × 1.25 µA with no fold between the bias and the filter. With a 16-fin rail switch the switch drop at icode 15 put Icp 5 % below its icode 8 value; at 32 fins the two lie within 3 % of each other.
3. A third bank of the same kind (the DAC) feeds the PMOS source line. One eighth of its reference is a plain diode; the other seven eighths drain 60 mV lower, through Rlift, so they see the Vsd that a pump source sees at the common mode.
4. The pump sources are stacked pairs (180 + 180 fins) on the source line. With 192 fins the sources ran 0 to 15 % above the sinks over the corners and the temperature ends, which the CMFB had to take up; with 180 fins they lie within 9 % either way (outputs forced to the reference, icode 8).
5. At icode 0 the DAC's bit-3 leg stays on, so the source line sits at its icode 8 level and the pump starts at full current when the code is set.
6. The source line carries 300 fF × cap_scale to vdd (Cdac). When a rail switch closes, the source node under it rises by about 0.15 V and couples into the line through the sources' gates. Without Cdac the line rose 33 mV during an 80 ps pulse (tt), and with the outputs held at the reference the sources gave 0.65 to 0.90 of the sinks' charge in the overlap at tt, ss, ff and both crossings. With 300 fF they give 1.03 to 1.25 of it (tt, ss, ff and ff at 125 °C, 0.665 V), so that the correction below only ever has to remove charge.

Stacked pairs (two devices on one gate) halve the DIBL error of every mirror here, at no cost in headroom in subthreshold.

### Common mode

The reference is a resistive divider at 0.643 vdd, so the target is 0.450 V at tt, 0.428 V at ss and 0.473 V at ff. Two NMOS pairs (16 fins) each compare one output with the reference, so the sensed CM stays right while the outputs sit 120 mV apart. The vref halves draw current from the PMOS reference line, so a low CM makes the sources stronger. The tails are a copy of that same line (0.8 of it in all), which makes the CMFB's authority proportional to Icp. The pairs were 8 fins; at icode 15 and −40 °C their Vgs left the tails 17 mV of headroom, and 16 fins give 38 mV.

### Common mode in lock

In lock the sources and sinks conduct only for the PFD's reset overlap, about 80 ps in 4 ns at the pump's switches, and the floating filter leaves each output about 0.1 pF to vss (ccm and the nodes' own). So 0.1 fC of CM charge a cycle moves the CM by about 1 mV a cycle. Three things set where the CM comes to rest:

- the overlap's own CM charge, the sources' charge against the sinks' (item 6 above);
- the leakage of the off switches, which with the small precharge gates (below) is under 20 nA at 125 °C, about 0.07 fC a cycle;
- the CMFB on the source line, which in lock acts only through the overlap, about 0.8 µA/V averaged over a cycle (from its settling rate at tt).

With the CMFB alone the CM would have come to rest 52 mV above vref at ss and 37 mV below it at ff (Cdac at 100 fF, extrapolated from 25 cycles). So a second loop acts in the overlap itself. Two more NMOS pairs (16 fins, each on a 16 + 16-fin tail from the CMFB tail line vtl) compare outp and outn with vref, as the CMFB's own pairs do, so the sensed CM stays right with the outputs 120 mV apart. The two halves' currents go into PMOS diodes (ksd, ksr), and their copies meet at kx through an NMOS mirror, so that kx's 2-fin diode carries the difference when the CM is above vref and next to nothing below it. The mirror is 17 fins against its 16-fin diode, which keeps that residual small at 125 °C. A 48-fin sink on each output, mirrored from kx and switched by the UP and DN sinks' own gate lines in series (ung and nng), conducts only while both sinks are on. It therefore adds no continuous current to the filter nodes, and in acquisition, while one side pumps alone, it is off. kx carries 30 fF, because the sinks' gates kick it down as their switches close.

The loop is sampled once a cycle. In the lock runs the CM error left after each cycle is 0.5 to 0.9 of the one before (design runs at the five corners, icode 8 and 15), with no overshoot. ccm is what keeps it stable: with ccm removed the CM alternated between +18 and −90 mV from one cycle to the next (tt, icode 8). The sink's size trades the two ends. Each pulse empties the node under a correction sink, which then refills from the output. With 64 fins that charge held the CM 19 mV below vref at ff and 125 °C, and with 32 fins the CM rested 4 mV above vref at ss, where at icode 15 the sources' headroom falls below 30 mV once the CM is about 8 mV above vref. With UP and DN both held on, a case the PFD never makes, the correction acts all the time; a CM step of 30 mV then swings 41 to 64 mV past its final value and is within 1 mV of it by 20 ns (design runs at the five corners, icode 8).

### Hold and precharge

While hold is high:

- a transmission gate (32 + 16 fins) shorts outp to outn;
- a second divider with the same ratio (1.2 k and 2.16 k, about 200 µA, switched at both rails) drives both outputs through transmission gates of 2 + 1 fins;
- the filter shorts R1 on each side (circuits/filter.sp), so that C1 loses its charge at once and not through 2 R1 C1 (89 ns per e-fold);
- pe is low, so every rail switch is off although the PFD holds DN high while the reference is held.

The DAC, the source line, the CMFB and the correction's pairs keep running in hold, so the line is biased when hold falls. The precharge needs neither the bias nor the CMFB, so it starts with the supply and hold.

The output gates were 32 + 16 fins while the filter held 8.4 pF a side. Now the outputs hold only about 0.1 pF, and out of hold vpre floats near vdd (0.635 V at ss), from where the large gates leaked 54 to 67 nA into each output at 125 °C. The small gates leak 6 to 7 nA.

### icode 0

zero is a NOR of the icode bits, and pe is low while zero or hold is high. At icode 0 all four rail switches are therefore off, for UP and DN alike, and the leakage into outp and outn is that of the same off paths on both sides, so it cancels in vcp − vcn. Before this change the DN source kept conducting through its closed rail switch while the PFD held DN high, and at 125 °C it moved the control by 8 to 10 mV in 40 ns; now the control moves by 0.12 mV or less (results).

At 125 °C the CM now rises by 17 to 30 mV in the 40 ns pre-roll at icode 0, because the off sources leak more than the off sinks and only 0.1 pF holds it. The difference vcp − vcn moves by less than 0.1 mV.

Each inner node of the NOR's PMOS chain has its own pull-down. At icode 15 every device of the chain is off, and with the nodes between them floating the operating point did not converge; that, and not the pump's bias, was why icode 15 could not be measured at ff.

### Ports

| Port | Direction | Notes |
|---|---|---|
| up, upb, dn, dnb | in | from the PFD, CMOS levels; each drives one driver gate |
| outp, outn | out | filter nodes, vcp and vcn |
| icode0..3 | in | static, Icp = icode × 1.25 µA; icode 0 turns the pump off |
| hold | in | high: outputs shorted and precharged to the CM, pump off |
| ib_cp | in | gate line of the bias block's ib_cp diode |

## Filter

circuits/filter.sp keeps the earlier filter's differential loop in a quarter of the capacitance. Each side had R1 in series with C1 to vss and C2 from the node to vss. For a differential signal a floating capacitor C is 2C from each side to a virtual ground, so C1 and C2 now sit between the sides at half their per-side values, and the four capacitors to vss are gone. The common mode then has no capacitor of the filter's own to rest on, which is what the pump's lock correction above is for.

| Element | Value | Why |
|---|---|---|
| R1p, R1n | 4.8 kΩ × res_scale each (11.5 kΩ before the oscillator of 4f712ba) | the loop's gain (below) |
| C1 | 8.5 pF × cap_scale, c1p to c1n (3.85 pF before) | 17 pF a half, the integrating capacitor |
| C2 | 0.15 pF × cap_scale, outp to outn | with ccm/2, 0.2 pF between the sides and 0.4 pF a half |
| Ccmp, Ccmn | 0.1 pF × cap_scale, each output to vss | the CM's load in the pump's pulses (CM move about 5 mV a cycle) and the stability of its sampled loop |
| hold bypass | 16 + 8-fin transmission gate across each R1 | in hold, empties C1 through the pump's short between the outputs |

The values are parameters of the subckt (r1, c1, c2, ccm), so R1 and C1 can be moved in one place. The internal nodes keep their names c1p and c1n, since the loop bench presets them.

A capacitor to vss costs more than a floating one. With ccm from each side, C1 + C2 + 2 ccm must stay at 4.2 pF while C2 + ccm/2 makes the 0.2 pF between the sides, so C1 went from 4 to 3.85 pF. For differential signals each half is R1, 7.7 pF and 0.4 pF, so the zero is at 1.80 MHz and the C2 pole at 36.4 MHz at tt (1.33 and 27.9 MHz in the earlier filter).

R1 moved from 15 to 11.5 kΩ because Cdac raised the pump's gain in lock (its charge per ps of phase error at ±5 ps) by 18 to 20 %, from 13.5 to 16.2 µA at tt and from 14.4 to 16.9 µA at ff. With R1 at 15 kΩ the model bench missed phase_margin (42.6°) and bandwidth_high (27.0 MHz) at ff. 12.5 kΩ keeps Icp·R1 as it was, but with the pole higher the loop at ss and −40 °C (codes chosen there) widened to 26.1 MHz, against 24.8 MHz in the earlier run. 11.5 kΩ gives 24.5 MHz there, and 5.85 MHz at the narrow end at ss (results below).

With the oscillator and bias block of 4f712ba, Kvco/f at 5 GHz is 0.8 per volt at ss and 1.43 at ff (band 4), against 0.58 before, so the same filter gave a loop far too wide at tt and ff. The model bench on that oscillator with R1 = 11.5 kΩ and C1 = 3.85 pF (design runs in a copy of commit 2ecce90 with the two circuits of 4f712ba, which are those of the merge) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_deg, pm_n16_deg | 40.2, 42.0 | 51.2, 52.5 | 29.0, 32.3 |
| bw_min_mhz, bw_max_mhz | 15.09, 35.30 | 12.13, 23.14 | 19.44, 46.75 |

Icp × res_scale is held by the pump's rows, so the filter takes the change. We scaled R1, C1 and C2 of the bench's fits (every case of the R and C spread, at the corner and at both temperature ends) and reran the loop analysis (model/loop.py) on them. Lowering R1 alone brings ff down but takes the margin at ss below 45° before ff is under 25 MHz, because the zero rises with it. R1 = 4.8 kΩ with C1 = 8.5 pF (0.42 and 2.2 times) gives 50.1° or more and 5.25 to 23.1 MHz at the three corners, with the zero at 1.95 MHz and the pole at 85 MHz at tt. The narrowest loop (ss, 5.25 MHz) and the widest (ff, −40 °C, 23.1 MHz) leave about 5 and 8 % to the limits, since Kvco/f differs by 1.8 times between ss and ff. The ss codes at −40 °C give 4.83 MHz, where no row holds. The capacitors add up to 8.85 pF, twice the 4.2 pF above. The model bench's own runs on the new filter are in the model notes.

The other way to narrow the loop keeps the 4.2 pF filter and lowers the pump's code out of reset (ICODE_RESET in the logic's package, which the benches and the model read). Both tries ran the model bench (`signoff sim -j 1 signoff/rungyro.toml model --corner C`) on 28f524c with only that code changed, R1 = 11.5 kΩ and C1 = 3.85 pF:

| Try | tt | ss | ff |
|---|---|---|---|
| icode 4: pm_deg, bw_min_mhz to bw_max_mhz | not run | 53.9°, 7.19 to 13.18, then the bench stopped | 43.4°, 11.01 to 31.97 |
| icode 3: pm_deg, bw_min_mhz to bw_max_mhz | 52.9°, 6.67 to 16.16 | 49.8°, 5.48 to 9.47, then the bench stopped | 49.7°, 8.36 to 24.89 |

Icode 3 meets the model's rows at tt and ff, with 0.4 % left to the 25 MHz limit at ff. At ss, with either code, the pump's step run stopped the bench: a lone UP moved no charge into outp within 14 ns (push −14 to −17 nA, pull 2.7 to 3.6 µA), where at icode 8 the push takes about 5 ns to reach its step after the UP switch kicks the source line, which Cdac holds. The likely cause is that recovery, slower at a lower current, but it was not run further. The low codes would need it understood and made faster before the filter can shrink again. With the 8.85 pF filter at icode 8, the three tries (11.5 kΩ at icode 8 above, icode 4, icode 3) stand as the attempts at the 4.2 pF that the fourth review asked for.

With the new filter and the bias block of 4f712ba, `signoff sim -j 1 signoff/rungyro.toml cp cp_dc --corner tt,ss,ff --out build/signoff/g1_cp` (commit 735f3e0) met every pump row except the three that hold Icp·res_scale to a flat 10 µA: cp_icp_r reads 15.4 % at ff, cp_icp15_r 17.1 % at ff and cp_icp_r_temp_ends 19.5 % at ss and −40 °C. The new ib_cp follows ib_vco's temperature law, so Icp falls at −40 °C by design (bias notes). The hold, common-mode and headroom rows, which the filter touches, are met (cp_hold_200ns 3.08 mV, cp_cm_lock 10.5 mV, cp_lock_headroom 34.8 mV at their worst).

### Area

| | Earlier filter | Floating filter |
|---|---|---|
| Capacitance at cap_scale = 1 | 16.8 pF | 4.2 pF |
| As MOS capacitors at 22 aF a fin | 764k fins | 191k fins |

The pump gained Cdac (0.3 pF) and Ckx (30 fF), another 15k fins as MOS capacitors, and 217 fins of transistors (21 devices of the correction, less 90 fins of precharge gates).

### The loop with the floating filter

The model bench fits each side of its filter to the real filter's half-circuit (model/filter_fit.py drives the two sides in opposite phase), so loop.py and the model see the differential loop of this filter. Commands: `signoff sim -j 1 signoff/rungyro.toml model --corner tt,ss,ff --out build/signoff/f6_model`, one corner after another, on commit 665b7f1; the earlier landing's figures are from the model notes (commit 3024f9f).

| Figure | tt | ss | ff | tt, earlier landing |
|---|---|---|---|---|
| pm_deg (at least 45°) | 56.0 | 50.9 | 51.9 | 52.9 |
| bw_min_mhz (at least 5 MHz) | 10.87 | 5.85 | 13.63 | 11.61 |
| bw_max_mhz (at most 25 MHz) | 17.10 | 11.14 | 22.26 | 17.99 |
| lock_us (at most 5 µs), worst of N = 16 to 24 | 3.80 | 3.55 | 3.60 | 3.85 |
| pm_n16_deg (dr6_phase_margin at tt, at least 45°) | 56.0 | 52.1 | 52.5 | 57.5 |
| −40 °C, codes chosen there: pm, bw_min to bw_max | 51.8°, 13.11 to 22.49 MHz | 50.1°, 13.13 to 24.48 MHz | the corner itself | 47.6°, 14.04 to 23.00 MHz |
| Icp at ±5 ps of phase error (µA) | 16.19 | 14.69 | 16.93 | 13.52 |
| core time (s) | 570 | 425 | 504 | 1018, three corners side by side |

With R1 at 15 kΩ (commit 9455582) the same bench gave 48.2°, 14.52 to 21.93 MHz at tt and 42.6°, 18.04 to 27.02 MHz at ff; with 12.5 kΩ (commit 9d1dfa3) 54.0°, 11.89 to 18.68 MHz at tt, 49.3°, 14.95 to 23.95 MHz at ff, and at ss 53.4°, 6.21 to 12.19 MHz with 26.14 MHz at −40 °C. loop.py on the fits of the 12.5 kΩ runs, with R1 scaled, picked 11.5 kΩ before the bench confirmed it.

### Planted fault

tests/faults/model_filter_c2.patch types the floating C2 as 1.5p instead of 0.15p, so each half's C2 reads 3.1 pF and the pole falls from 36.4 to 6.3 MHz. In a copy of commit 665b7f1 with the patch applied, `signoff sim -j 1 signoff/rungyro.toml model --corner tt` gave pm_deg = pm_n16_deg = 24.0°, bw_min_mhz = 7.55, bw_max_mhz = 9.74 and lock_us = 3.93, so dr6_phase_margin (at least 45°) misses. That run took 626 core-s.

## The cp benches

benches/cp_tb.sp (bench `cp`) runs the pump with the real bias block and the real filter.

- Icp: UP (then DN) held on, the control held 2 dv apart by a floating source (dv = ±0.06 V) and its common mode left to the CMFB. KCL then makes push and pull equal, so the current in the source is the Icp the loop sees. icp_r_err_pct is the largest |Icp·res_scale/10 µA − 1| of the four cases at icode 8, and icp15_r_err_pct the same against 18.75 µA at icode 15. cm_err_mv is the largest distance of the CM from the reference at icode 8.
- vds_margin_mv is the least Vds − vdssat (BSIM-CMG) of the conducting source stack, the conducting bit-3 sink pair, the DAC's bit-3 pair, a CMFB tail and the tail copy, at icode 8 and 15.
- Precharge: hold rises 20 ps into the run, the filter starts from 0 V and DN is held high; the largest distance of outp, outn, c1p and c1n from the reference at 200 ns (when the band search starts) and at 3.3 µs (the latest hold release). With hold already high at the operating point the precharge fights the 0 V of the filter there, and the operating point did not converge at every corner.
- Release: hold falls at 2 ns with the filter at the reference, DN held high and the control held at zero difference by the floating source; release_cm_step_mv is the CM move over the next 40 ns. With the control open, as before, DN alone ran it 360 mV apart within those 40 ns, and the CM figure then showed the outputs leaving their range.
- Pre-roll: icode 0, hold low, DN held high, filter preset 60 mV apart and left open for 40 ns. icode0_drift_mv is the magnitude of the change of vcp − vcn.
- icode step: DN held high, the control held 60 mV apart with its CM free, icode from 0 to 8 at 1 ns. icode_step_1ns_pct and icode_step_3ns_pct compare the pump current 1 and 3 ns after the step with its operating point at icode 8 in the same condition. UP then rises over the held DN at 6 ns, the edge where the earlier pump's bench stopped.
- Lock: at icode 8 and then 15, UP and DN pulse together for 60 ps every 4 ns (20 ps edges behind 300 Ω and the bench inverters), the control is preset 120 mV apart and left open, and its CM starts 30 mV above vref. The CM is read 0.1 ns before each of 28 pulses. cm_lock_err_mv is the largest distance from vref at the last reading, cm_lock_move_mv the largest peak to peak of the CM within one cycle over the last four, and cm_lock_drift_mv the largest change between those four readings.
- Lock headroom: the same margins as vds_margin_mv, at icode 8 and 15, UP and then DN held on, with the outputs held at the last lock reading ±60 mV (lock_vds_margin_mv).

The rows ask for cm_lock_err_mv ≤ 20 mV, no further from vref than the CMFB leaves the CM at DC (up to 29 mV, ss at −40 °C), cm_lock_move_mv ≤ 10 mV, cm_lock_drift_mv ≤ 0.2 mV, so that the CM has settled with no sustained ringing, and lock_vds_margin_mv ≥ 30 mV, the plan's headroom rule. cm_lock_err_mv and lock_vds_margin_mv also hold at ff, 125 °C and 0.665 V.

Every transient with a pump edge in it runs with steps of at most 5 ps (the lock run has breakpoints every 10 ps for 170 ps after each edge), and the precharge run (no edge after 20 ps, 3.3 µs) with at most 1 ns, after breakpoints every 5 ps for its first 20 ns; see "Time step too small" below. The operating points get a start (.nodeset) on the pump's rail nodes and the stack nodes above them, which float while their switch is off.

benches/cp_dc_tb.sp (bench `cp_dc`) is the same Icp measurement and pre-roll without the long transients. It serves the rows at −40 and 125 °C at every corner, so that those six runs cost about 5 s each instead of about 80 s.

### Results

Every figure is from a schematic simulation on commit 665b7f1. Commands: `signoff sim -j 1 signoff/rungyro.toml cp cp_dc --corner tt,ss,ff --out build/signoff/f7_cp` (the three corners, `cp` also at 125 °C and 0.665 V for each corner, `cp_dc` at −40 and 125 °C) and `signoff sim -j 1 signoff/rungyro.toml cp --corner ss --at temp=-40 --out build/signoff/f7_cp_ssc`. The ss corner already runs at 125 °C and 0.665 V.

| Figure (bench cp) | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | tt, 125 °C, 0.665 V |
|---|---|---|---|---|---|---|
| icp_r_err_pct (limit 10) | 4.41 | 4.63 | 3.05 | 6.57 | 4.47 | 4.71 |
| icp15_r_err_pct (limit 10) | 1.53 | 6.40 | 5.10 | 8.51 | 6.28 | 6.48 |
| cm_err_mv | 14.6 | 5.9 | 19.8 | 29.3 | 12.0 | 9.3 |
| vds_margin_mv (limit 30) | 72.0 | 45.6 | 99.5 | 37.9 | 43.9 | 44.7 |
| hold_err_200ns_mv (limit 5) | 1.70 | 3.08 | 0.90 | 1.67 | 1.90 | 2.49 |
| hold_err_release_mv (limit 5) | 1.70 | 3.08 | 0.90 | 1.67 | 1.90 | 2.49 |
| hold_power_uw | 211 | 166 | 267 | 159 | 231 | 194 |
| release_cm_step_mv | −1.8 | 4.1 | −2.7 | −6.2 | 6.7 | 5.7 |
| icode0_diff_drift_mv (40 ns, limit 1 in magnitude) | −0.002 | −0.046 | −0.001 | −0.0004 | −0.080 | −0.060 |
| icode0_cm_drift_mv | 0.28 | 17.4 | −0.06 | −0.01 | 29.9 | 22.8 |
| icode_step_1ns_pct (limit 5 in magnitude) | −2.95 | −0.65 | −2.30 | −6.53 | 1.37 | 0.35 |
| icode_step_3ns_pct | 1.95 | 1.37 | 4.02 | −0.85 | 2.98 | 2.41 |
| power_dn_uw, DN on at icode 8 | 84.6 | 64.6 | 101 | 59.6 | 90.9 | 76.4 |
| cm_lock_8_mv, cm_lock_15_mv | −6.5, −4.2 | −2.1, 1.9 | −14.4, −14.9 | −5.6, −2.0 | −15.3, −13.2 | −7.8, −4.9 |
| cm_lock_err_mv (limit 20) | 6.5 | 2.1 | 14.9 | 5.6 | 15.3 | 7.8 |
| cm_lock_move_mv (limit 10) | 5.0 | 5.4 | 5.0 | 3.4 | 6.4 | 5.8 |
| cm_lock_drift_mv (limit 0.2) | 0.004 | 0.012 | 0.058 | 0.036 | 0.022 | 0.009 |
| lock_vds_margin_mv (limit 30) | 79.4 | 35.5 | 103.3 | 47.2 | 53.6 | 44.1 |
| core time of the run (s) | 79 | 80 | 94 | 86 | 85 | 82 |

| Figure (bench cp_dc) | tt, −40 °C | tt, 125 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| icp_r_err_pct (limit 10) | 3.76 | 1.55 | 5.75 | 3.92 | 2.18 | 6.63 |
| icp15_r_err_pct | 6.57 | 2.30 | 8.51 | 6.40 | 5.10 | 3.93 |
| cm_err_mv | 21.0 | 11.2 | 26.3 | 5.9 | 15.4 | 15.8 |
| icode0_diff_drift_mv (limit 1 in magnitude) | −0.0006 | −0.049 | −0.0004 | −0.046 | −0.0009 | −0.054 |

The six cp_dc runs took 30 s in all.

Every row of the pump is met at tt, ss and ff and at the crossings where a row holds. At ss and −40 °C, where no row of the icode step holds, the pump current is 6.5 % low 1 ns after icode 0 to 8 and 0.9 % low after 3 ns, against −1.8 % before Cdac. The source line has to move by about 2.4 mV from its icode-0 state there, and with Cdac its time constant is about 5 ns at −40 °C (Cdac over the gm of the line's diode); a design run with 50 fF still gave −4.0 %, and without Cdac −0.8 %. The locked CM rests lowest at ff (15 mV below vref), where the overlap's own CM charge is smallest, so the correction has nothing to remove and the source line holds the CM alone.

## Mismatch: static phase offset and spur

benches/cp_mismatch.py (bench `cp_mismatch`) runs the real PFD, pump, bias and filter in the locked condition: ref and fb are the same 250 MHz clock (20 ps edges behind 300 Ω), so UP and DN pulse together for the PFD's reset overlap, into the filter preset to its common mode, at icode 8. Each of the seeds 1 to 30 gives every device of the pump and of the PFD delvtrand = vt_sigma_fin1/√nfin times a Gaussian drawn in device order from a generator seeded with the seed. A one-device operating point showed that BSIM-CMG through OSDI takes delvtrand as an instance parameter on the N card and that +0.05 V lowers |Vth| by 50 mV for NMOS and PMOS alike.

- q is the charge of (i_outp − i_outn)/2 over one reference period, where i_outp and i_outn are the pump's currents into the filter nodes (positive q is net UP charge). It is read over the second period, with fb on the reference edge, and over the third, with fb 5 ps late.
- The static phase offset is the fb shift where q crosses zero, from those two periods (the loop settles where the net charge per cycle is zero). Its slope is the pump's gain in lock, 14.5 to 15.8 µA at icode 8 (median over the seeds), 12 to 13 µA before Cdac.
- The spur is computed from the control ripple over one reference period: the 250 MHz component of (i_outp − i_outn)/2, interpolated to the zero-charge shift, times the differential impedance of the filter with the idle pump at 250 MHz (an AC analysis in the same bench, 3.1 kΩ at tt), gives the ripple amplitude A1 of vcp − vcn, and the spur is 20·log10(Kvco·A1/(2·fref)). Kvco is measured in the same run: the vco bench's loop preset (the real bias block, the band map and one or two band transients, about 40 to 50 core-seconds) picks the band and trim nearest 5 GHz, and the slope of its f(v) where it reaches 5 GHz is Kvco (spur_kvco_ghz_per_v, with the band as spur_kvco_band).
- Every ref and fb edge is followed by PWL corners every 10 ps for 150 ps, so the step cannot grow across a PFD or pump edge. The PFD's dynamic nodes and its wide latch start from their idle state (.ic), since the operating point does not settle them.

The measurement functions are tested in tests/test_cp_mismatch.py.

Command: `signoff sim -j 1 signoff/rungyro.toml cp_mismatch --corner tt,ss,ff --out build/signoff/f7_mm`, commit 665b7f1.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst static phase offset (ps, limit 20), seed | 5.75, 10 | 7.47, 17 | 7.22, 30 |
| σ of the offset over 30 seeds (ps) | 2.81 | 3.06 | 3.28 |
| worst spur (dBc, limit −40), seed | −84.1, 13 | −71.3, 3 | −77.9, 13 |
| pump gain in lock, median (µA) | 15.7 | 14.5 | 15.8 |
| filter impedance at 250 MHz (kΩ) | 3.08 | 2.68 | 3.57 |
| core time of the bench (s) | 83 | 85 | 84 |

With Kvco measured in the bench run instead of 0.58 × 5 GHz per volt (`signoff sim -j 1 signoff/rungyro.toml cp_mismatch --corner C --out build/signoff/f1_mm_C`, commit 6b29b5e), the offsets, the pump gain and the impedance read as above, and the spur follows Kvco:

| Figure | tt | ss | ff |
|---|---|---|---|
| Kvco at 5 GHz (GHz/V), band | 2.88, 8 | 2.10, 10 | 3.41, 4 |
| worst spur (dBc, limit −40), seed | −84.2, 13 | −74.1, 3 | −76.5, 13 |
| core time of the bench with the oscillator (s) | 182 | 143 | 190 |

On the oscillator and bias block of 4f712ba with the new filter (`--out build/signoff/g1_mm_C`, commit 2a15462, whose code is that of ce94fe2), Kvco at 5 GHz is 5.48, 4.11 and 7.16 GHz/V (bands 6, 9 and 4), and the worst spur is −77.6, −68.5 and −70.0 dBc at tt, ss and ff, the worst offset 5.86, 7.58 and 7.66 ps (139, 107 and 224 core-s).

The correction's devices get their mismatch like every other device of the pump. The bench starts with the CM at vref and reads the second and third cycles, so the correction acts there near vref, as in lock.

The spur is small because UP and DN deliver their charge in the same overlap; what is left in lock is the difference in their shape. The continuous currents that gave −36.5 dBc in the first pump are gone, and the leakage of the off rail switches is the same on both sides.

## Time step too small at ff, 125 °C, 0.665 V

The earlier pump's bench stopped on the UP edge at this crossing, and the new one did too (at 45.03 ns, naming xbias.pdb). The search, each step on the bench's pre-roll at that crossing:

1. The kit's gate-tunnelling model (igcmod) switched off for every device of the bias, pump and filter, and for the bench's own inverters: the run stopped at the same time. igcmod and GIDL (gidlmod) off together for every device of the three blocks: the same. Neither model is involved in the new pump.
2. Each block's devices on the tt model card in turn: only the bench's first UP inverter changed the outcome. Removing devices (with a shunt on the nodes left open): the stop needs the UP sink conducting and the UP source's rail switch present.
3. The model's iterates, recorded by a wrapper around its evaluation: on the step that fails (12.8 ps, 31 ps after the UP input edge) the first Newton update moves the UP sink's rail node usw from 0.17 V to −1.6 V, then −4.3 V, and the stack nodes of the banks follow to −32 V. The compiled model has no voltage limiting, so an iterate soon overflows an exponential, the solution becomes NaN, and every retry starts from that NaN. That is why the step falls to 1e-23 s, and why every such stop names xbias.pdb: it is the first node of the netlist that no source holds.

The trigger is therefore a floating node (the rail node of a switched source or sink, and the stack nodes above it, which float to within about 50 mV of the gate line while the switch is off) that its switch pulls hard within one time step longer than the switch's own edge (5 to 10 ps). With 10 to 30 ps steps the same stop appeared at other corners after small changes to the circuit: gate resistors of 10 and 20 kΩ on the switches, weaker or gated drivers, 0.5 to 5 fF on the rail nodes, the icode switches moved under the banks, and the sink switches moved to the drain side all left at least one of eight conditions failing at 20 ps, and several failing at 10 ps. With the step bounded at 5 ps the pump as it was and the variants tried at that step ran at all eight, except one whose enable was slowed by an RC, which stopped on its icode edge.

The precharge run met the same stop once the outputs held only 0.1 pF and the precharge gates were small: at tt it stopped 1.07 ns into the run with 1 ns steps allowed, while the outputs were still rising from 0 V. Gates of 4 + 2 and 16 + 8 fins ran and 8 + 4 stopped, so it is the same step-length hazard and not a size. The run now has breakpoints every 5 ps for its first 20 ns (a PULSE source on a dummy node), and runs at every corner.

The pump keeps its rail switches, since they keep the switch charge off the filter, and the benches bound the step to 5 ps in every transient that contains a pump or PFD edge (the loop bench runs at 2 to 4 ps). That bench condition, and not a change to the circuit, is what removed the stop; it is a finer step, not a looser tolerance. The crossing stays a row (cp_icp_r_hot_low_supply, ff at 125 °C and 0.665 V), which runs every transient of the cp bench there.

## Design notes

| What failed | Cause | Fix |
|---|---|---|
| 1σ of one CM keeper gave −36.5 dBc of spur and 230 ps of offset | the CMFB used continuous keeper currents into the filter nodes | CMFB steers the pump's own PMOS sources; no continuous current into the filter |
| Filter CM took 3 to 5 µs from 0 V | only the CMFB slewed it | hold drives the outputs from a low-impedance divider and the filter shorts R1 |
| Icp 19 % low cold at ss and 31 % high hot at ff with an ideal reference | plain diodes at Vsg feeding copies at a fixed Vsd; DIBL and Vsg both move with temperature | sinks copy the bias line directly, stacked pairs everywhere, lifted PMOS reference; ib_cp from a PTAT plus a CTAT current |
| First CMFB (vref halves draining from the NMOS reference) took 3 µA instead of 1.25 at ff, 125 °C | the vref devices had 20 mV across them there | CMFB moved to the source line, with its own matched drains |
| Pull 15 to 30 % above push at 125 °C | the follower put the NMOS reference drain at 0.30 V against 0.47 V at the sinks | NMOS side rebuilt as binary banks on ib_cp |
| CM settled 50 mV off at ff, 125 °C | CMFB gain too low for the PMOS error left | tails raised to 0.8 of the source line |
| Bias's new Vsg loop rang and stopped long runs (node named pdb) | loop with no dominant pole | 50 fF on its gain node |
| Control moved 8 to 10 mV in 40 ns at icode 0 and 125 °C | the PFD holds DN high in the pre-roll, and the DN source leaked through its closed rail switch (0.4 µA at ss with the outputs held at the reference) while the UP side was off | rail switches driven by the pump's own inverters, held off at icode 0 and in hold; 0.12 mV or less |
| Operating point at icode 15 did not converge at ff | the icode-0 chain's inner nodes floated with all four bits high | a pull-down on each inner node |
| Icp at icode 15 5 % below icode 8 | the shared 16-fin sink switch drops 15/8 as much at icode 15 | 32-fin sink switches (and the matching copies in the DAC and the bias) |
| Icp × res_scale spread 15.6 % (−9.4 to +6.2 %) | supply sensitivity of the PTAT and CTAT copies (5 % for 5 % of vdd), ss at 0.665 V | both copies stacked, weights re-centred; −5.7 to +6.0 % |
| Pump current 5 to 70 % low 1 ns after icode 0 to 8 | the source line started from vdd at icode 0 and the large PMOS gate load slewed from there | the DAC runs at icode 8 while icode is 0; within 2 % at the corners |
| CMFB tails at icode 15 had 17 mV of headroom at ss, −40 °C | the 8-fin CMFB pairs' Vgs | 16-fin pairs; 38 mV |
| Bench stopped on the UP edge at ff, 125 °C, 0.665 V, and after small changes at other corners | Newton diverged at a floating rail node pulled by its switch within one step, and ngspice could not recover from the NaN | steps of at most 5 ps across pump edges (above) |
| Operating points of the precharge run and of the icode step failed at −40 °C after the changes | the pump's floating rail and stack nodes, and the precharge fighting the 0 V filter | .nodeset start on those nodes; hold rises 20 ps into the precharge run |
| The CM in lock moved 70 mV within each cycle and rested 73 mV below vref at tt once the filter's capacitors floated | the overlap's CM charge (sources 0.65 to 0.9 of the sinks) goes into about 5 fF, and the source-line CMFB corrects little in an 80 ps overlap; with 8.4 pF a side the same drift takes about 10 µs per e-fold | 0.1 pF from each output to vss, 300 fF on the source line, a correction sink on each output in the overlap |
| The sources reached a third of their current by the end of an 80 ps pulse (tt) | each rail switch's source node rises 0.15 V as it closes and kicks the source line up 33 mV through the sources' gates | Cdac, 300 fF from the line to vdd |
| CM leakage of 54 to 67 nA into each output at 125 °C | out of hold vpre floats near vdd, behind 32 + 16-fin gates | precharge gates of 2 + 1 fins; 6 to 7 nA |
| The first correction (a copy of the CMFB's sense current less a copy of a tail) started at −15 mV at tt and moved over the corners | the copies worked at other Vds than the devices they copied | both halves of the correction's own pairs into PMOS diodes, subtracted through an NMOS mirror |
| One pair with both outputs on its sense side still drove 3.2 µA of correction with the CM 30 mV below vref (tt) | with the outputs 120 mV apart the sum of two subthreshold currents follows the higher output | one pair per output against vref, as in the CMFB |
| The CM rested 19 mV below vref at ff and 125 °C with 64-fin correction sinks | kx sat at 0.08 V with the correction off, and each pulse emptied the node under the sink, which refilled from the output through the 64 fins (0.34 fC a cycle) | 48-fin sinks and a 17-fin mirror against a 16-fin diode |
| Without ccm the CM alternated between +18 and −90 mV from cycle to cycle | the sampled loop's gain per cycle was far above 2 with only the nodes' own capacitance | ccm, 0.1 pF a side |
| The model bench missed phase margin (42.6°) and bandwidth (27.0 MHz) at ff | the pump's gain in lock rose 18 to 20 % with Cdac | R1 from 15 to 11.5 kΩ |
| The precharge run stopped with "timestep too small" at tt | the same floating-node hazard as below, while the outputs rose slowly behind the small gates | breakpoints every 5 ps for the run's first 20 ns |

## Open points

- Icp at icode 15 reads 8.5 % low at ss, −40 °C (limit 10 %), the least margin of the Icp figures.
- At ss and −40 °C the pump current is 6.5 % low 1 ns after icode 0 to 8 (results). No row holds there; a source line with a larger diode share, so a higher gm against Cdac, would be the next thing to try.
- The CM sits up to 29 mV from 0.643 vdd at DC (ss, −40 °C), and in lock up to 15 mV (ff, 125 °C, 0.665 V).
- At icode 0 and 125 °C the CM rises by 17 to 30 mV in 40 ns, since only 0.1 pF holds it. The loop's pre-roll at icode 0 therefore ends with the CM off by about that much. Once the pump runs, the CM loops take a 30 mV error to within 1 mV of rest in 28 cycles at every corner (the lock run).
- With DN on the pump takes 85 µW at tt against 36 µW before, most of the difference in the correction's pairs, tails and mirrors.
- The model's filter has the same half-circuit as the real one, but its common mode rests on 8.1 pF a side instead of 0.1 pF, and the model's pump has no correction in the overlap. The model does not show the CM behaviour of this section.
- The operating points of these benches converge only through gmin stepping, because of the floating nodes of the rail-switched sources; the benches give them a start, but a change to the pump can need that start adjusted.
