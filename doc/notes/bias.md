# Bias block

The bias is a constant-gm (beta-multiplier) reference of 20 uA a branch. PMOS copies of the core current feed diode-connected NMOS devices, one for each output, and the receiving blocks mirror those gates. The ib_vco, vb_cml and ib_buf diodes carry 5 uA per fin at tt, the same density as the core's reference device, so the PMOS copies see the same Vds as the core mirror and match without cascodes. ib_cp is built differently (below), because the pump's current times res_scale must hold over temperature. The block has 44 transistors.

| Port | Diode | Current at tt | Receiver |
|---|---|---|---|
| ib_vco | 4 fins, through the RC filter | 20 uA | VCO tails and V-to-I |
| ib_cp | stacked pair, 18 + 18 fins, over a 70-fin always-on NMOS | 23.0 uA | charge pump |
| vb_cml | 4 fins | 20 uA | div2 tails |
| ib_buf | 2 fins | 10 uA | cml2cmos |

## Core

Nmref (4 fins) is the diode and Nmwide (16 fins, K = 4) carries the same current with Rcore in its source. Rcore = 3.6 kOhm x res_scale sets 20.0 uA at tt with about 72 mV across it. The devices sit in moderate inversion, so the current itself follows temperature (131 uA to 301 uA on the 40-fin mirror over the corners and crossings) while the gm of the output diodes follows 1/R. The bench prints gm x Rcore of the ib_vco diode, which stays between 0.90 and 1.08 at every corner and crossing we ran. That is the property the VCO's band plan relies on.

## ib_cp

Nothing in the PLL senses temperature, and the pump's icode is fixed at calibration, so the loop gain must hold by itself. The VCO holds Kvco/f and R1 follows res_scale, so the pump must hold Icp·R1, which means Icp·res_scale flat over temperature. The core's current is close to PTAT/R (its Rcore voltage goes 55, 71 and 95 mV at −40, 25 and 125 °C at tt), and a PMOS Vsg at a fixed density falls by about 0.7 mV/K, so ib_cp is the sum of the two, each through a resistor that takes res_scale:

- Npcpa and Npcpb, a stacked pair of 2 + 2 fins on the core's pb line (4.5 uA at tt);
- Npctoa and Npctob, a stacked pair of 124 + 124 fins copying a second self-biased loop that puts the Vsg of Npct1 (5 fins) across Rct = 124 kOhm (18.5 uA at tt).

Npct1 runs at 0.37 uA per fin, where the loop current bends less at 125 °C than at lower densities. Both copies are stacked pairs because the supply moves their Vds one for one: with single devices, Icp·res_scale fell by 5 % for 5 % less supply at 125 °C, and the ss corner, which runs at 0.665 V, sat 9 % low. Stacking cut the supply part of the spread, and the weights were then re-centred on the pump's closed-loop Icp at the three corners, at −40 and 125 °C, and at 125 °C and 0.665 V (doc/notes/cp.md). The core itself still loses about 4 % of its current for 5 % less supply; it sets ib_vco, vb_cml and ib_buf, so it was left as it is.

Npcpm and Npctom pull the inner nodes of the two stacked pairs to vdd in power-down. Without them those nodes float between off devices, and the bench's operating point (taken with pd high) failed at ff. Cct (50 fF on the loop's gain node) gives the loop a dominant pole; without it the loop rang and stopped long runs. The loop starts like the core (Rkst, Nksense, Nkick) and pd holds it off.

The ib_cp diode is a stacked pair over an always-on copy of the pump's 32-fin sink switch, scaled to its current, because the pump's sink banks are stacked pairs over their rail switches.

## Start-up and power-down

Rstart (2 MOhm) pulls st high whenever nb is low, and Nmkick then passes current from pb into nb until Nmsense pulls st down again. Once running, st sits near 5 mV, so the kick is fully off and adds no error. The kick has its source on nb, which makes it self-limiting. The DC operating point of the bench (with pd and fast low) also lands on the running state, so there is no stable zero-current solution.

With pd high, st is held low, nb is pulled to vss and pb to vdd, so the core and all PMOS copies are off and nothing fights the start-up. Every output is pulled to vss. The only supply current left is the 0.35 uA through Rstart plus leakage.

## ib_vco filter and bypass

Rfilter = 192 kOhm and Cfilter = 1.2 pF give a pole of 0.69 MHz at tt, 0.52 MHz at ss and 0.96 MHz at ff, since R and C both scale. While fast is high a transmission gate (4-fin NMOS, 10-fin PMOS) shorts Rfilter, so the 20 uA branch charges Cfilter directly and ib_vco comes within 0.3 % of its final value about 50 ns after pd falls at tt and 70 ns at ss. The NMOS is smaller than the PMOS to balance charge injection when fast falls. The remaining step is below 0.1 % of the VCO current and decays with the filter time constant.

In power-down the port is connected to the already grounded raw node through Nmpdlink instead of having its own pull-down to vss. A pull-down on the port leaks 1.7 nA at ss and 125 C, and that current, flowing through Rfilter, moved ib_vco by 0.23 % against the bypassed value in an earlier version.

C was made as large as the 100 ns settling allows, because the noise of Rfilter above the pole goes as 1/sqrt(C) at a fixed pole. Even so, Rfilter's thermal noise makes the filtered output noisier than the raw diode below about 1.5 MHz, and the filter only pays off above that. The bench prints the bias noise at the ib_vco gate as the relative current noise it produces in the 40-fin receiving mirror (rin, in 1/sqrt(Hz)), for the jitter estimate.

## Results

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

- Power is 0.07 mW against the 0.15 mW allowed. Raising the core current would lower the bias noise but was not needed for any other figure.
- Below about 1.5 MHz the filtered output is noisier than the raw diode, because of Rfilter's own noise. A larger C would help, but the 100 ns settling with the bypass limits C to about 1.2 pF with this transmission gate. The jitter estimate should take the rin figures above rather than the unfiltered mirror noise assumed so far.
