# Bias block

The bias is a constant-gm (beta-multiplier) core of 20 µA a branch on its own rail, vbr, which a flipped voltage follower holds one PMOS diode drop above the core's NMOS diode, so the core and its copies sit at their diodes' Vds whatever the supply does. PMOS copies of the core feed diode-connected NMOS devices, one for each output, and the receiving blocks mirror those gates. ib_vco does not follow the core alone: a squarer takes a current X = P²/C from a copy of the core (P) and a CTAT loop (C), and ib_vco is a copy of the core less X. ib_cp is a copy of ib_vco, and vb_cml and ib_buf are fed from vdd as before. The block has 60 transistors.

| Port | Diode | Current at tt, 25 °C | Receiver |
|---|---|---|---|
| ib_vco | 32 fins, through the RC filter | 18.6 µA | VCO reference (16-fin mirror) and rail sink |
| ib_cp | stacked pair, 18 + 18 fins, over a 70-fin always-on NMOS | 18.1 µA | charge pump |
| vb_cml | 4 fins | 20 µA | div2 tails |
| ib_buf | 2 fins | 10 µA | cml2cmos |

## Core and its rail

Nmref (16 fins, 1.25 µA a fin) is the diode and Nmwide (64 fins, K = 4) carries the same current with Rcore = 2.5 kΩ × res_scale in its source. The devices run at a low density so that the rail fits under 0.665 V at ss: vbr sits one Vsg of Npdiode above nb, and Nrpass (12 fins) stays in regulation down to 0.6475 V at ss. Nrfb has Npdiode's density, so vbr tracks the diode over temperature. Nrkick opens the pass from the start-up node while the core is still off, because Nrsink carries no current until nb is up.

## The VCO's law

The oscillator's frequency at fixed codes holds when its tail current follows a curved law, rising faster below 25 °C than above (VCO notes, temperature budget). The core's current is close to PTAT, which rises too much at 125 °C. Nsq1 to Nsq4 close a loop of four weak-inversion gate voltages, so Nsq4 carries X = P²/C, with P a 2-fin copy of the core (Nsqp) and C a 4-fin copy of the CTAT loop (Nsqc). X grows as about T^3.4, and Nsq4 (94 fins) takes it from the 20-fin copy of the core at ibv_raw. The diode of ib_vco (Nmvco, 32 fins, 0.6 µA a fin, the VCO chain's density) carries what is left.

| Corner | P at −40 / 25 / 125 °C (µA) | X at −40 / 25 / 125 °C (µA) | ib_vco diode at −40 / 25 / 125 °C (µA) |
|---|---|---|---|
| tt | 18.3 / 23.4 / 31.7 | 2.2 / 4.8 / 14.8 | 16.1 / 18.6 / 16.9 |
| ss | 16.1 / 20.5 / 27.5 | 1.9 / 4.1 / 12.0 | 14.2 / 16.5 / 15.5 |
| ff | 21.5 / 27.5 / 37.8 | 2.6 / 5.8 / 18.4 | 18.9 / 21.8 / 19.3 |

These come from .op runs of the vco bench's deck (scratch, band 6, q = 0) on the circuit of commit 4ed507a. The law rises 16 % from −40 to 25 °C and falls 9 % from 25 to 125 °C. The rest of the rise the oscillator needs is made behind its control input, in the VCO's degenerated first mirror, so that Kvco/f spreads less over temperature (VCO notes, temperature law).

The CTAT loop puts the Vsg of Npct1 (5 fins) across Rct = 124 kΩ × res_scale. Cct (50 fF on its gain node) gives it a dominant pole, since without it the loop rang. It starts like the core (Rkst, Nksense, Nkick), and pd holds it off.

## ib_cp

The pump's current used to be made flat over temperature (Icp·res_scale held), on the premise that the VCO holds Kvco/f. It does not: Kvco/f goes as the V-to-I's current per volt over the VCO's reference at the point where the control is summed in, and that reference still changes with temperature. We now take ib_cp from ib_vco, so Icp follows the VCO's reference and Icp × Kvco holds as the reference moves. The premise the loop now relies on is that Icp follows ib_vco, not that Icp·res_scale is flat.

Ncpna and Ncpnb (a stacked pair of 78 + 78 fins) copy the ib_vco diode into Ncpda and Ncpdb, a stacked PMOS diode on vdd, and Npcpa and Npcpb copy that into the ib_cp diode. Every copy on vdd is a stacked pair, which halves the error it takes from the supply. The ib_cp diode is a stacked pair over an always-on copy of the pump's 32-fin sink switch, scaled to its current, because the pump's sink banks are stacked pairs over their rail switches. The port and its diode structure are the same as before, so the pump needs no change. Npcpm and Npcpdm pull the inner nodes of the stacked copies to vdd in power-down. Without them those nodes float between off devices, and the bench's operating point (taken with pd high) failed at ff.

## vb_cml and ib_buf

Their diodes run at 5 µA a fin, too high a Vgs to sit under vbr at ss, so they are fed from a PMOS line on vdd (Npcb, a 4-fin diode driven by a 16-fin copy of the core's NMOS diode) as before.

## Start-up and power-down

Rstart (2 MOhm) pulls st high whenever nb is low, and Nmkick then passes current from pb into nb until Nmsense pulls st down again. Once running, st sits near 5 mV, so the kick is fully off and adds no error. The kick has its source on nb, which makes it self-limiting. The DC operating point of the bench (with pd and fast low) also lands on the running state, so there is no stable zero-current solution.

With pd high, st is held low, nb is pulled to vss, pb to vbr and the rail's pass gate to vdd, so the core and all PMOS copies are off and nothing fights the start-up. Every output is pulled to vss. The only supply current left is the 0.35 uA through Rstart plus leakage.

## ib_vco filter and bypass

Rfilter = 192 kOhm and Cfilter = 1.2 pF give a pole of 0.69 MHz at tt, 0.52 MHz at ss and 0.96 MHz at ff, since R and C both scale. While fast is high a transmission gate (4-fin NMOS, 10-fin PMOS) shorts Rfilter, so the ib_vco branch charges Cfilter directly and ib_vco comes within 0.3 % of its final value about 50 ns after pd falls at tt and 70 ns at ss. The NMOS is smaller than the PMOS to balance charge injection when fast falls. The remaining step is below 0.1 % of the VCO current and decays with the filter time constant.

In power-down the port is connected to the already grounded raw node through Nmpdlink instead of having its own pull-down to vss. A pull-down on the port leaks 1.7 nA at ss and 125 C, and that current, flowing through Rfilter, moved ib_vco by 0.23 % against the bypassed value in an earlier version.

C was made as large as the 100 ns settling allows, because the noise of Rfilter above the pole goes as 1/sqrt(C) at a fixed pole. Even so, Rfilter's thermal noise makes the filtered output noisier than the raw diode below about 1.5 MHz, and the filter only pays off above that. The bench prints the bias noise at the ib_vco gate as the relative current noise it produces in the 40-fin receiving mirror (rin, in 1/sqrt(Hz)), for the jitter estimate.

## Results

`signoff sim -j 1 signoff/rungyro.toml bias --corner C --out build/signoff/bias_C`, and for the temperature ends `... bias --corner C --at temp=-40,25,125 --out build/signoff/biasT_C`, for C = tt, ss and ff, on the circuit of commit a4446f1 (bias.sp unchanged since 4ed507a). The bench loads ib_vco with the VCO's 16-fin Nref_ib, ib_cp with the pump's three binary banks over 32-fin switches, vb_cml with the div2 tails and ib_buf with both cml2cmos tails. Each run took 5 to 10 s of core time (79 s for the twelve).

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_vco into the VCO's 16-fin mirror (µA) | 10.13 | 8.50 | 10.35 |
| ib_cp at icode 8 times res_scale (µA) | 9.67 | 9.58 | 8.36 |
| power (mW) | 0.115 | 0.114 | 0.117 |
| supply current with pd high (µA) | 0.73 | 1.27 | 0.87 |
| start, pd at 50 % to ib_cp at 90 % (ns) (limit 100) | 21.4 | 28.9 | 17.0 |
| ib_vco_err100_pct, bypass on | 0.054 | 0.040 | 0.062 |
| largest ib_vco step after fast falls (%) | 0.136 | 0.096 | 0.170 |
| least Vds − Vdsat (mV) (limit 30) | 76.8 | 57.7 | 86.7 |

| Corner | ib_vco into 16 fins at −40 / 25 / 125 °C (µA) | ib_cp at icode 8 times res_scale at −40 / 25 / 125 °C (µA) |
|---|---|---|
| tt | 8.73 / 10.13 / 9.45 | 8.14 / 9.67 / 9.53 |
| ss | 7.59 / 8.84 / 8.50 | 7.99 / 9.50 / 9.58 |
| ff | 10.35 / 11.97 / 10.90 | 8.36 / 9.90 / 9.56 |

ib_vco follows the law of the section above (16 % up from −40 to 25 °C, 7 to 9 % down from 25 to 125 °C). ib_cp follows it through its copy chain, a little more steeply at −40 °C (at tt, Icp·res_scale over ib_vco is 0.93, 0.95 and 1.01 times at −40, 25 and 125 °C). Both rows of the bench are met at every corner and temperature (bias_start 14 to 34 ns against 100, bias_headroom 57.7 mV at least against 30). The power is 0.11 to 0.12 mW at the corners (0.175 mW at ff and 125 °C), against 0.15 mW allowed at tt.

### The pump with this ib_cp

`signoff sim -j 1 signoff/rungyro.toml cp cp_dc --corner C --out build/signoff/cp_C` on a4446f1, which also runs the rows' own temperature and supply points. Icp at icode 8 from the cp_dc runs, control at ±60 mV (mean of the four readings), with the loop gain against the VCO's Kvco at its 5 GHz band from the vco bench at the 25 °C codes (VCO notes, results). Icp at 25 °C is taken from the bias bench's icode 8 bank plus the 0.16 µA by which the pump reads above it at both ends.

| Corner | Icp·res_scale at −40 / 25 / 125 °C (µA) | Kvco at −40 / 25 / 125 °C (GHz/V) | Icp × Kvco, largest over least |
|---|---|---|---|
| tt | 8.30 / 9.83 / 9.69 | 6.69 / 5.49 / 5.37 | 1.07 |
| ss | 8.08 / 9.65 / 9.68 | 4.98 / 4.45 / 4.49 | 1.08 |
| ff | 8.58 / 10.1 / 9.80 | 7.20 / 6.07 / 5.44 | 1.16 |

Icp × Kvco holds within 1.16 : 1 from −40 to 125 °C, against the 1.5 : 1 the loop allows. The pump rows that hold Icp·res_scale to a flat 10 µA encode the old premise, and at −40 °C they now read 15 to 19 % (cp_icp_r_temp_ends). A row for the new premise would hold Icp against its law instead, for example Icp·res_scale at −40 and 125 °C within 10 % of its 25 °C value times ib_vco(T) / ib_vco(25 °C). Every other pump row is met at the three corners. The mismatch bench (`signoff sim -j 1 signoff/rungyro.toml cp_mismatch --corner C`) gives a worst spur of −82.8, −71.3 and −77.2 dBc and an offset of 5.88, 7.59 and 7.69 ps at tt, ss and ff (133, 131 and 99 s of core time).

## Results of earlier versions

The tables below are for the earlier versions of the block and are kept for their history. The first is the original constant-gm bias with ib_vco as a 1 : 1 copy of the core.

`cd /work/main && python3 -m rungyro.bench benches/bias_tb.sp --corner tt` (also ss, ff). The bench releases pd at 10 ns and fast at 200 ns through 300 Ohm and a bench inverter, loads the outputs with 40, 2, 8 and 4-fin mirrors whose drains are held at 0.4 V, and adds 1 fF on every port. The final values are read at 1.5 us, which is more than four filter time constants after fast falls at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_vco mirror, 40 fins (uA) | 200.4 | 214.4 | 196.9 |
| ib_cp mirror, 2 fins (uA) | 10.02 | 10.72 | 9.84 |
| vb_cml mirror, 8 fins (uA) | 40.08 | 42.87 | 39.37 |
| ib_buf mirror, 4 fins (uA) | 20.04 | 21.43 | 19.69 |
| power (mW) | 0.069 | 0.071 | 0.070 |
| supply current with pd high (uA) | 0.35 | 0.43 | 0.43 |
| start, pd at 50 % to ib_cp at 90 % (ns) | 0.53 | 0.51 | 0.49 |
| ib_vco_err100_pct, bypass on | 0.0004 | -0.005 | 0.0006 |
| largest ib_vco step after fast falls (%) | 0.057 | 0.046 | 0.091 |
| least Vds - Vdsat (mV) | 182 | 67 | 251 |
| gm x Rcore of the ib_vco diode | 1.00 | 0.90 | 1.08 |
| rin at 1 MHz, filtered / raw (1e-7 per sqrt(Hz)) | 4.95 / 3.78 | 3.60 / 3.23 | 6.27 / 3.66 |
| rin at 10 MHz, filtered / raw (1e-7 per sqrt(Hz)) | 0.57 / 2.94 | 0.39 / 2.39 | 0.83 / 3.02 |

The least margin is on the PMOS copies at ss (Vds = 0.314 V, Vdsat = 0.247 V), and Nmwide has 90 mV there. The model card has no Vdsat output, so the bench computes it from the model's vdseff by inverting Vdseff = Vds / (1 + (Vds/Vdsat)^MEXP)^(1/MEXP), with MEXP = 4 for nmos_lvt and 2.491 for pmos_lvt.

The same deck was also run at the crossings and with doubled wire load, through `run_bench` in rungyro.bench with overrides (folders build/bench/bias_tb/ss_cold, ff_hot, ss_wire2).

| Figure | ss, -40 C | ff, 125 C, 0.665 V | ss, wire x2 |
|---|---|---|---|
| ib_vco mirror (uA) | 131.1 | 301.2 | 214.4 |
| power (mW) | 0.043 | 0.098 | 0.071 |
| start (ns) | 0.80 | 0.36 | 0.76 |
| ib_vco_err100_pct | -0.032 | 0.0006 | -0.005 |
| least Vds - Vdsat (mV) | 171 | 117 | 67 |
| gm x Rcore of the ib_vco diode | 0.97 | 0.97 | |

## Results with ib_cp from PTAT and CTAT currents

`signoff sim signoff/rungyro.toml bias --corner C`. The bench now loads each port as the blocks do: ib_vco with the VCO's Nref_ib (a bench parameter, vco_fins = 5 today, because the VCO is being redesigned), ib_cp with the pump's three binary banks (stacked pairs of 15 fins over 16-fin switches), vb_cml with the div2 tails (108 fins), ib_buf with both cml2cmos tails (96 fins). ib_cp_icode8_r_ua is the current of an icode 8 bank times res_scale; the pump bench gives the figure the loop sees.

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_vco into 5 fins (uA) | 25.05 | 26.79 | 24.61 |
| ib_cp at icode 8 times res_scale (uA) | 9.70 | 8.87 | 9.66 |
| power (mW) | 0.081 | 0.077 | 0.086 |
| supply current with pd high (uA) | 0.71 | 1.06 | 0.86 |
| start, pd at 50 % to ib_cp at 90 % (ns) | 11.0 | 18.2 | 7.6 |
| ib_vco_err100_pct, bypass on | 0.0002 | −0.005 | 0.0005 |
| largest ib_vco step after fast falls (%) | 0.057 | 0.046 | 0.091 |
| least Vds − Vdsat (mV) | 181.8 | 67.5 | 251.2 |
| core time of the run (s) | 5.4 | 9.8 | 10.1 |

The start now takes 8 to 18 ns, because the Vsg loop starts through Rkst after the core. The bias bench was not run at the crossings with that ib_cp; the next section has the crossings.

## Results with stacked ib_cp copies

`signoff sim -j 2 signoff/rungyro.toml bias --corner C`, and at the crossings `signoff sim -j 2 signoff/rungyro.toml bias --corner ss --at temp=-40` and `... --corner ff --at temp=125 --at vdd=0.665`. The bench loads ib_cp with the pump's three binary banks over 32-fin switches, and the least margin now includes the CTAT copy.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| ib_vco into 5 fins (uA) | 25.05 | 26.79 | 24.61 | 16.39 | 37.65 |
| ib_cp at icode 8 times res_scale (uA) | 10.17 | 9.56 | 9.58 | 9.34 | 9.57 |
| power (mW) | 0.081 | 0.078 | 0.086 | 0.054 | 0.107 |
| supply current with pd high (uA) | 0.72 | 1.38 | 0.86 | 0.58 | 2.20 |
| start, pd at 50 % to ib_cp at 90 % (ns) (limit 100) | 13.9 | 20.3 | 9.6 | 21.0 | 10.1 |
| ib_vco_err100_pct, bypass on | 0.0003 | −0.005 | 0.0009 | −0.032 | 0.0005 |
| largest ib_vco step after fast falls (%) | 0.057 | 0.046 | 0.092 | 0.055 | 0.070 |
| least Vds − Vdsat (mV) (limit 30) | 181.8 | 67.5 | 251.2 | 171.3 | 116.9 |

ib_vco is unchanged against the previous table at the three corners, as it must be. The pump's Icp·res_scale at icode 8, which is what the loop sees, lies within −5.7 and +6.0 % over the corners, −40 and 125 °C and 125 °C at 0.665 V (doc/notes/cp.md).

## Problems met

- With a 2 pF filter capacitor and a 2-fin transmission gate, ib_vco was still 0.82 % low 100 ns after pd fell at tt, because the gate's on-resistance (about 9 kOhm) set a 20 ns tail. We widened the gate and lowered C to 1.2 pF with R raised to keep the pole.
- A pull-down from the ib_vco port to vss leaked into Rfilter at 125 C and left ib_vco 0.23 % below its bypassed value at ss. Power-down now reaches the port through a switch to the raw node, which has no voltage across it in normal operation.
- With a 10-fin NMOS in the bypass, charge injection stepped ib_vco by 0.19 % at ff when fast fell. A 4-fin NMOS against the 10-fin PMOS brings that to 0.09 %.
- The Vsg loop added for ib_cp rang numerically with 5 ns steps and stopped the pump bench's long runs, naming the pd inverter's output. 50 fF on its gain node (ctd) gives it a dominant pole.
- Stacking the ib_cp copies left their inner nodes floating in power-down, and the operating point at ff (pd high) failed. Pull-ups on those nodes, gated by pdb, fix it.
- At the default reltol, currents wandered by about 0.2 %, which is too coarse for a 0.3 % check, so the bench runs at reltol = 1e-5. At that tolerance a PULSE source driving pd through 300 Ohm stopped the run on a too-small timestep, and ss and ff still stopped during the start-up edge. The bench now drives pd and fast through bench inverters and uses trtol = 1.

## Open points

- Power is 0.11 to 0.12 mW against the 0.15 mW allowed.
- Icp rises about 8 % more than ib_vco from −40 to 125 °C (tt: 1.17 against 1.08 times), through the stacked copies on vdd. It does not matter for the loop gain today, but a row that holds Icp to ib_vco's law would see it.
- A scratch .op of the vco bench's deck at tt and −40 °C once landed on a state with ib_vco at about half its value, for a netlist that otherwise lands on the running state. The bias bench's .op and start-up at −40 °C land on the running state. Whether the squarer and the CTAT loop have a second stable state at −40 °C was not followed up.
- Below about 1.5 MHz the filtered output is noisier than the raw diode, because of Rfilter's own noise. A larger C would help, but the 100 ns settling with the bypass limits C to about 1.2 pF with this transmission gate. The jitter estimate should take the rin figures above rather than the unfiltered mirror noise assumed so far.
