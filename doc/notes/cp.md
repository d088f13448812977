# Charge pump and loop filter

## Charge pump

The pump (circuits/cp.sp, 104 transistors) is a differential pump with four switched current sources. UP turns on a PMOS source into outp and an NMOS sink on outn, and DN does the reverse. Every source and sink has its switch at the rail, so the switch's gate charge goes into the supply and never reaches the filter.

The rail switches are driven by the pump's own inverters from the PFD lines, so the PFD sees one small gate on each line. Each driver is an inverter whose far rail is the pump enable pe (or its complement), so it can turn its switch on only while pe is high. pe is low in hold and at icode 0, and then the pump is off whatever up and dn do.

The pump puts no continuous current into the filter nodes of its own. The common mode is held by steering the pump's own PMOS sources, so it is corrected only while the pump conducts.

### Current setting

Icp is set by the NMOS sinks, which copy the bias block's ib_cp line directly.

1. ib_cp is the gate of a stacked NMOS pair in the bias block, 1.25 µA per fin over an always-on copy of the sink switch.
2. Each sink is a binary bank of stacked pairs (1, 2, 4 and 8 fins) with an icode switch on the drain side, over a 32-fin rail switch, so Icp = icode × 1.25 µA with no fold between the bias and the filter. With a 16-fin rail switch the switch drop at icode 15 put Icp 5 % below its icode 8 value; at 32 fins the two lie within 3 % of each other.
3. A third bank of the same kind (the DAC) feeds the PMOS source line. One eighth of its reference is a plain diode; the other seven eighths drain 60 mV lower, through Rlift, so they see the Vsd that a pump source sees at the common mode.
4. The pump sources are stacked pairs (180 + 180 fins) on the source line. With 192 fins the sources ran 0 to 15 % above the sinks over the corners and the temperature ends, which the CMFB had to take up; with 180 fins they lie within 9 % either way (outputs forced to the reference, icode 8).
5. At icode 0 the DAC's bit-3 leg stays on, so the source line sits at its icode 8 level and the pump starts at full current when the code is set.

Stacked pairs (two devices on one gate) halve the DIBL error of every mirror here, at no cost in headroom in subthreshold.

### Common mode

The reference is a resistive divider at 0.643 vdd, so the target is 0.450 V at tt, 0.428 V at ss and 0.473 V at ff. Two NMOS pairs (16 fins) each compare one output with the reference, so the sensed CM stays right while the outputs sit 120 mV apart. The vref halves draw current from the PMOS reference line, so a low CM makes the sources stronger. The tails are a copy of that same line (0.8 of it in all), which makes the CMFB's authority proportional to Icp. The pairs were 8 fins; at icode 15 and −40 °C their Vgs left the tails 17 mV of headroom, and 16 fins give 38 mV.

In lock the sources and sinks conduct only for the PFD's reset overlap (about 55 ps in 4 ns), so the CM loop is slow there. What it has to correct is the difference between the PMOS and NMOS currents, up to 9 %, plus the leakage of the switches.

### Hold and precharge

While hold is high:

- a transmission gate (32 + 16 fins) shorts outp to outn;
- a second divider with the same ratio (1.2 k and 2.16 k, about 200 µA, switched at both rails) drives both outputs through transmission gates;
- the filter shorts R1 on each side (circuits/filter.sp), so C1 is charged directly and not through R1 C1 (0.12 µs per e-fold);
- pe is low, so every rail switch is off although the PFD holds DN high while the reference is held.

The DAC, the source line and the CMFB keep running in hold, so the line is biased when hold falls; that costs about 30 µW of the hold power. The precharge needs neither the bias nor the CMFB, so it starts with the supply and hold.

### icode 0

zero is a NOR of the icode bits, and pe is low while zero or hold is high. At icode 0 all four rail switches are therefore off, for UP and DN alike, and the leakage into outp and outn is that of the same off paths on both sides, so it cancels in vcp − vcn. Before this change the DN source kept conducting through its closed rail switch while the PFD held DN high, and at 125 °C it moved the control by 8 to 10 mV in 40 ns; now the control moves by 0.12 mV or less (results).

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

Each side of circuits/filter.sp is R1 = 15 kΩ in series with C1 = 8 pF to vss, with C2 = 0.4 pF from the node to vss. Every value is scaled by res_scale or cap_scale. At tt the zero is at 1.33 MHz and the pole at 27.9 MHz. A transmission gate (16 + 8 fins) across each R1 conducts while hold is high, so the filter has the ports outp, outn, hold, vdd and vss. Its off leakage lies across R1 and does not reach vss.

## The cp benches

benches/cp_tb.sp (bench `cp`) runs the pump with the real bias block and the real filter.

- Icp: UP (then DN) held on, the control held 2 dv apart by a floating source (dv = ±0.06 V) and its common mode left to the CMFB. KCL then makes push and pull equal, so the current in the source is the Icp the loop sees. icp_r_err_pct is the largest |Icp·res_scale/10 µA − 1| of the four cases at icode 8, and icp15_r_err_pct the same against 18.75 µA at icode 15. cm_err_mv is the largest distance of the CM from the reference at icode 8.
- vds_margin_mv is the least Vds − vdssat (BSIM-CMG) of the conducting source stack, the conducting bit-3 sink pair, the DAC's bit-3 pair, a CMFB tail and the tail copy, at icode 8 and 15.
- Precharge: hold rises 20 ps into the run, the filter starts from 0 V and DN is held high; the largest distance of outp, outn, c1p and c1n from the reference at 200 ns (when the band search starts) and at 3.3 µs (the latest hold release). With hold already high at the operating point the precharge fights the 0 V of the filter there, and the operating point did not converge at every corner.
- Release: hold falls at 2 ns with the filter at the reference; release_cm_step_mv is the CM move over the next 40 ns.
- Pre-roll: icode 0, hold low, DN held high, filter preset 60 mV apart and left open for 40 ns. icode0_drift_mv is the magnitude of the change of vcp − vcn.
- icode step: DN held high, the control held 60 mV apart with its CM free, icode from 0 to 8 at 1 ns. icode_step_1ns_pct and icode_step_3ns_pct compare the pump current 1 and 3 ns after the step with its operating point at icode 8 in the same condition. UP then rises over the held DN at 6 ns, the edge where the earlier pump's bench stopped.

Every transient with a pump edge in it runs with steps of at most 5 ps, and the precharge run (no edge after 20 ps, 3.3 µs) with at most 1 ns; see "Time step too small" below. The operating points get a start (.nodeset) on the pump's rail nodes and the stack nodes above them, which float while their switch is off.

benches/cp_dc_tb.sp (bench `cp_dc`) is the same Icp measurement and pre-roll without the long transients. It serves the rows at −40 and 125 °C at every corner, so that those six runs cost about 6 s each instead of 35 s.

### Results

Commands: `signoff sim -j 2 signoff/rungyro.toml cp cp_dc --corner tt,ss,ff` (the three corners, `cp_dc` at −40 and 125 °C, and `cp` at 125 °C and 0.665 V for each corner), `signoff sim -j 2 signoff/rungyro.toml cp cp_dc bias pfd --corner ss --at temp=-40` and `signoff sim -j 2 signoff/rungyro.toml cp cp_dc bias pfd --corner ff --at temp=125 --at vdd=0.665`.

| Figure (bench cp) | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | tt, 125 °C, 0.665 V |
|---|---|---|---|---|---|---|
| icp_r_err_pct (limit 10) | 4.40 | 4.55 | 2.18 | 5.75 | 4.37 | 4.65 |
| icp15_r_err_pct (limit 10) | 1.53 | 6.74 | 5.10 | 8.51 | 6.61 | 6.82 |
| cm_err_mv | 10.4 | 8.5 | 15.4 | 26.3 | 14.4 | 11.9 |
| vds_margin_mv (limit 30) | 72.0 | 43.4 | 99.5 | 37.9 | 41.8 | 42.5 |
| hold_err_200ns_mv (limit 5) | 1.75 | 4.05 | 0.91 | 2.47 | 1.78 | 2.52 |
| hold_err_release_mv (limit 5) | 1.69 | 3.14 | 0.90 | 1.67 | 1.78 | 2.45 |
| hold_power_uw | 167.0 | 130.1 | 214.5 | 129.0 | 178.3 | 150.7 |
| release_cm_step_mv | −8.1 | −3.1 | −9.5 | −9.7 | −6.7 | −4.1 |
| icode0_diff_drift_mv (40 ns) | −0.002 | −0.085 | −0.001 | −0.0004 | −0.116 | −0.101 |
| icode0_cm_drift_mv | 0.02 | 1.96 | −0.002 | −0.001 | 2.15 | 2.07 |
| icode_step_1ns_pct (limit 5) | 0.78 | 1.93 | 1.54 | −1.83 | 4.25 | 3.22 |
| icode_step_3ns_pct | −0.38 | 1.97 | −0.54 | −2.89 | 3.05 | 2.67 |
| power_dn_uw, DN on at icode 8 | 36.1 | 28.8 | 42.7 | 25.7 | 40.4 | 33.7 |

Signed Icp errors at icode 8 (UP, control +60 mV and −60 mV) run from −5.7 % (ss, −40 °C) to +6.0 % (ff, 125 °C), so the worst is 6.0 % against 9.7 % before. Icode 15 reads 2 to 3 % below icode 8 at every point.

| Figure (bench cp_dc) | tt, −40 °C | tt, 125 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| icp_r_err_pct (limit 10) | 3.76 | 0.95 | 5.75 | 4.55 | 2.18 | 6.05 |
| icp15_r_err_pct | 6.57 | 2.64 | 8.51 | 6.74 | 5.10 | 3.62 |
| cm_err_mv | 21.0 | 13.6 | 26.3 | 8.5 | 15.4 | 18.0 |
| icode0_diff_drift_mv (limit 1 in magnitude) | −0.0006 | −0.092 | −0.0004 | −0.085 | −0.0008 | −0.098 |

A cp run takes about 35 s of one core with these step limits (its log ends with the time), a cp_dc run about 6 s.

The icode step now lands within 2 % of its final value 1 ns after the step at the three corners. At 125 °C it is 3 to 6 % high (5.6 % at ff, 125 °C, 0.735 V in a design run) and settles with the common mode: the filter starts at the reference, while the CMFB settles 10 to 30 mV away from it, and until the CM gets there the sources carry the part of the source-to-sink difference (up to 9 %) that the CMFB has not yet removed. A source line whose copy error did not move with temperature would remove it; the lift resistor, tried at 20, 28.8 and 40 kΩ, moves the slope of that error by less than 1 % over −40 to 125 °C.

## Mismatch: static phase offset and spur

benches/cp_mismatch.py (bench `cp_mismatch`) runs the real PFD, pump, bias and filter in the locked condition: ref and fb are the same 250 MHz clock (20 ps edges behind 300 Ω), so UP and DN pulse together for the PFD's reset overlap, into the filter preset to its common mode, at icode 8. Each of the seeds 1 to 30 gives every device of the pump and of the PFD delvtrand = vt_sigma_fin1/√nfin times a Gaussian drawn in device order from a generator seeded with the seed. A one-device operating point showed that BSIM-CMG through OSDI takes delvtrand as an instance parameter on the N card and that +0.05 V lowers |Vth| by 50 mV for NMOS and PMOS alike.

- q is the charge of (i_outp − i_outn)/2 over one reference period, where i_outp and i_outn are the pump's currents into the filter nodes (positive q is net UP charge). It is read over the second period, with fb on the reference edge, and over the third, with fb 5 ps late.
- The static phase offset is the fb shift where q crosses zero, from those two periods (the loop settles where the net charge per cycle is zero). Its slope is the pump's gain in lock, 12 to 13 µA at icode 8 (median over the seeds).
- The spur is computed from the control ripple over one reference period: the 250 MHz component of (i_outp − i_outn)/2, interpolated to the zero-charge shift, times the differential impedance of the filter with the idle pump at 250 MHz (an AC analysis in the same bench, 3.1 kΩ at tt), gives the ripple amplitude A1 of vcp − vcn, and the spur is 20·log10(Kvco·A1/(2·fref)) with Kvco = 0.58 × 5 GHz per volt.
- Every ref and fb edge is followed by PWL corners every 10 ps for 150 ps, so the step cannot grow across a PFD or pump edge. The PFD's dynamic nodes and its wide latch start from their idle state (.ic), since the operating point does not settle them.

The measurement functions are tested in tests/test_cp_mismatch.py.

Command: `signoff sim -j 2 signoff/rungyro.toml cp_mismatch --corner tt,ss,ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst static phase offset (ps, limit 20), seed | 7.46, 9 | 7.91, 9 | 7.79, 9 |
| σ of the offset over 30 seeds (ps) | 3.21 | 3.50 | 3.77 |
| worst spur (dBc, limit −40), seed | −84.9, 2 | −69.7, 27 | −79.6, 22 |
| pump gain in lock, median (µA) | 13.0 | 11.9 | 12.7 |
| core time of the bench (s) | 118 | 114 | 107 |

The spur is small because UP and DN deliver their charge in the same 60 ps; what is left in lock is the difference in their shape. The continuous currents that gave −36.5 dBc in the first pump are gone, and the leakage of the off rail switches is the same on both sides.

## Time step too small at ff, 125 °C, 0.665 V

The earlier pump's bench stopped on the UP edge at this crossing, and the new one did too (at 45.03 ns, naming xbias.pdb). The search, each step on the bench's pre-roll at that crossing:

1. The kit's gate-tunnelling model (igcmod) switched off for every device of the bias, pump and filter, and for the bench's own inverters: the run stopped at the same time. igcmod and GIDL (gidlmod) off together for every device of the three blocks: the same. Neither model is involved in the new pump.
2. Each block's devices on the tt model card in turn: only the bench's first UP inverter changed the outcome. Removing devices (with a shunt on the nodes left open): the stop needs the UP sink conducting and the UP source's rail switch present.
3. The model's iterates, recorded by a wrapper around its evaluation: on the step that fails (12.8 ps, 31 ps after the UP input edge) the first Newton update moves the UP sink's rail node usw from 0.17 V to −1.6 V, then −4.3 V, and the stack nodes of the banks follow to −32 V. The compiled model has no voltage limiting, so an iterate soon overflows an exponential, the solution becomes NaN, and every retry starts from that NaN. That is why the step falls to 1e-23 s, and why every such stop names xbias.pdb: it is the first node of the netlist that no source holds.

The trigger is therefore a floating node (the rail node of a switched source or sink, and the stack nodes above it, which float to within about 50 mV of the gate line while the switch is off) that its switch pulls hard within one time step longer than the switch's own edge (5 to 10 ps). With 10 to 30 ps steps the same stop appeared at other corners after small changes to the circuit: gate resistors of 10 and 20 kΩ on the switches, weaker or gated drivers, 0.5 to 5 fF on the rail nodes, the icode switches moved under the banks, and the sink switches moved to the drain side all left at least one of eight conditions failing at 20 ps, and several failing at 10 ps. With the step bounded at 5 ps the pump as it was and the variants tried at that step ran at all eight, except one whose enable was slowed by an RC, which stopped on its icode edge.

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

## Open points

- Icp at icode 15 reads 8.5 % low at ss, −40 °C (limit 10 %), the least margin of the Icp figures.
- The icode step is 3 to 6 % high 1 ns after the step at 125 °C, limited by the CM settling (above).
- The CM sits up to 26 mV from 0.643 vdd (ss, −40 °C).
- The operating points of these benches converge only through gmin stepping, because of the floating nodes of the rail-switched sources; the benches give them a start, but a change to the pump can need that start adjusted.
