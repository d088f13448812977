# Charge pump and loop filter

## Charge pump

The pump (circuits/cp.sp, 45 transistors) is a differential pump with four switched current sources. UP turns on a PMOS source into outp and an NMOS sink on outn, and DN does the reverse. Every source has its switch at the rail, so that the switch's gate charge goes into the supply and never reaches the filter. Because the same kind of device (one PMOS, one NMOS) carries the charge for UP and for DN, a mismatch between the PMOS and NMOS currents moves only the common mode. The differential charge is untouched, and the CMFB takes care of the common mode.

### Current setting

Icp is built once, in a reference branch, and mirrored 1:1 into the pump.

1. A binary DAC of NMOS legs (1, 2, 4 and 8 fins) on ib_cp gives icode × 5 µA.
2. The DAC current runs into a wide PMOS diode (420 fins). Each pump source has 96 fins, so it carries icode × 1.25 µA (10 µA at icode 8).
3. A replica of the pump source (96 fins) copies that current into a replica NMOS sink (16 fins), which sets the gate line of the pump sinks.

Two details matter more than one would expect. The pump currents run at 0.1 to 0.6 µA per fin, deep in subthreshold, so a 4 mV drop across a source-side switch costs about 10 % of the current. We therefore put a copy of each switch, always on and scaled to its current, in series with each reference. The NMOS reference would otherwise sit at its own Vgs (0.28 V) while the pump sinks sit near 0.45 V. A source follower therefore lifts the reference drain to about 0.45 V, so DIBL does not show up as a gain error. The last 9 % of gain is trimmed by the width of the PMOS diode (420 rather than 384 fins), because the diode runs at a lower Vsd than the pump sources.

### Common mode

The reference is a resistive divider at 0.643 vdd, so the CM target is 0.450 V at tt, 0.428 V at ss and 0.473 V at ff. Two NMOS pairs each compare one output against the reference. Their currents are summed in a PMOS diode, which drives 1.25 µA PMOS keepers on both outputs against fixed 1.25 µA NMOS keepers. With two pairs the sensed CM stays correct while the outputs sit 120 mV apart. The CM loop is slow (about 1 µs from a 50 mV error), so a deck should preset the filter nodes at 0.45 V.

### Hold

While hold is high, a transmission gate (32 + 16 fins, about 300 Ω) shorts outp to outn, and the pump is switched off by pulling the PMOS bias line to vdd and the follower input to vss. The pump is switched off because the PFD holds DN high while the reference is held. The CMFB keeps running, so the CM is held. The two C1 capacitors still carry the old differential voltage, and they discharge through 2·R1 with a time constant of R1·C1 (120 ns). Only Ron/(2·R1) of that voltage shows up at the control.

### Ports and figures

| Port | Direction | Notes |
|---|---|---|
| up, upb, dn, dnb | in | from the PFD, CMOS levels |
| outp, outn | out | filter nodes, vcp and vcn |
| icode0..3 | in | static, Icp = icode × 1.25 µA |
| hold | in | high shorts the outputs and stops the pump |
| ib_cp | in | gate of the bias block's 5 µA/fin NMOS diode |

The figures below come from `python3 -m rungyro.bench benches/cp_tb.sp --corner <corner>`. For the Icp rows the filter nodes are forced through 1 Ω by bench sources at (outp, outn) = (0.39, 0.51), (0.45, 0.45) and (0.51, 0.39) V. UP is held on for 20 ns, and the pump current is read as the change in the source currents. Icp is the mean of the push into outp and the pull out of outn, which is what the differential control sees. The margin is Vds minus the BSIM-CMG vdssat of the pump sources and sinks at the end of each UP step.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp, icode 8, outp at 0.39 / 0.45 / 0.51 V (µA) | 10.29 / 9.92 / 9.55 | 10.60 / 10.31 / 9.98 | 10.50 / 9.98 / 9.48 |
| worst error at icode 8 vs 10 µA (%) | 4.5 | 6.0 | 5.2 |
| Icp, icode 15, same points (µA, nominal 18.75) | 18.42 / 17.86 / 17.29 | 18.79 / 18.35 / 17.81 | 18.74 / 17.96 / 17.19 |
| least pump margin, icode 8 / 15 (mV) | 109 / 102 | 44 / 33 | 163 / 158 |
| net differential charge per cycle, locked, CM 0.45 / top of range (fC) | 0.00 / −0.45 | 0.00 / −0.40 | 0.00 / −0.65 |
| spur estimate at the top of the range (dBc) | −47.5 | −48.7 | −44.5 |
| keeper margin at the top of the range (mV) | 107 | 45 | 159 |
| power, icode 8, locked (µW) | 48 | 45 | 52 |
| hold: outp − outn after 20 ns from 120 mV (mV) | 1.17 | 1.41 | 0.86 |
| hold: CM after 20 ns (V) | 0.449 | 0.448 | 0.455 |
| CM 3 µs after a start 50 mV low (V) | 0.445 | 0.427 | 0.466 |

In the locked case, UP and DN pulse together for 60 ps every 4 ns into the real filter, and the charge through the outputs is integrated over eight cycles. At the centre it cancels by symmetry. At the top of the range (0.51 / 0.39 V) what is left comes mostly from the keepers, whose currents depend on their drain voltages. The spur estimate treats that charge q as an uncompensated kick. At 250 MHz each side of the filter looks like C2, so the ripple on vcp − vcn is 2q/(π·C2), and the sideband is Kvco·2q/(π·C2)/(2·fref) with Kvco = 2.9 GHz/V. The −32 dBc limit is reached at q = 2.7 fC. In lock the loop cancels the net charge with a small static phase offset, so this estimate errs on the safe side.

The bench also steps UP for 20 ns from CM into the real filter (step_icp_ua, step_diff_mv). The R1 step alone is 150 mV a side, so the outputs leave the 0.39 to 0.51 V range within a few ns. The mean current over the step (9.07 µA at tt) is therefore a cross-check, not the Icp figure. After the R1·C2 transient the differential slope tends to 2·Icp/(C1 + C2).

### Things to know

- The divider draws 0.5 µA, also in power-down.
- In hold, the DAC current (40 µA at icode 8) still flows, through the PMOS that pulls the bias line up.
- The keepers carry a continuous 1.25 µA on each output. Under mismatch their difference becomes a static differential current, which the loop cancels with a phase offset. The bench has no mismatch case yet.

### Design notes

| What failed | Cause | Fix |
|---|---|---|
| First cut read Icp 13 % high at tt and 24 % high at ff | the 5→1.25 µA/fin fold and the DAC each had a diode at Vgs feeding a mirror at mid-rail, and the DIBL errors added up, most of all when cold | DAC taken straight from ib_cp, one fold left in the pump path |
| Pump 10 to 15 % low after that | a 4 to 5 mV drop across the source-side switch degenerates a subthreshold source | always-on switch replicas in both references |
| Pull current 8 % off the push | the NMOS reference drain sat at Vgs, 0.2 V below the pump outputs | source follower lifts the reference drain to about 0.45 V |
| icode 15 push 17 % low at 0.51 V at ss | PMOS source out of saturation at 1.2 µA per fin, 125 °C | pump sources 16 → 96 fins, diode scaled with them |
| 32-fin PMOS switches: "timestep too small" at the UP edge at ss and ff (node ib_cp named) | not found; the 16-fin switches run cleanly | kept 16 fins |
| In hold the sink bias sat at 0.12 V at ss | the follower kept driving vbn2 against the pull-down | pull-down moved to the follower's gate |
| "singular matrix" at the symmetric point | .ic fixed both ends of the 0 V ammeter while the hold gate was off with zero Vds | .ic only on the filter nodes |

## Filter

Each side of circuits/filter.sp is R1 = 15 kΩ in series with C1 = 8 pF to vss, with C2 = 0.4 pF from the node to vss. Every value is scaled by res_scale or cap_scale. At tt the zero is at 1.33 MHz and the pole at 27.9 MHz. The filter puts 1 fF of wire on outp and outn, and 0.15 fF on its inner nodes.
