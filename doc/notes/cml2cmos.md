# cml2cmos and cml2cmos_fb: CML-to-CMOS converters

There are two converters, because the two places ask for opposite things. The output buffer (cml2cmos) sits on the tank and must keep 50 % duty from a small sine whatever the offsets in front of it. The converter behind the divide-by-2 (cml2cmos_fb) clocks the counter, and when the tank stops it must not make a single edge, or the loss trim reads a dead oscillator as running.

| Port | cml2cmos (output buffer) | cml2cmos_fb (feedback converter) |
|---|---|---|
| inp, inn | tank, AC-coupled, 150 mVpp differential or more | divide-by-2 outputs, DC-coupled, 0.2 to 0.4 V swing below vdd |
| out | clk_out, 10 fF plus wire | div_clk, the counter's clock |
| ib_buf | only sensed for power-down | tail current, 5 µA per fin |

## Output buffer

Each input is AC-coupled through 40 fF into a CMOS inverter with 1 MΩ from output to input, so each inverter sits at its own trip point and the offsets of the stage in front drop out. A second stage is an exact copy of the first and is DC-coupled to it, so its output rests at the same self-bias point, and a single inverter (10 P, 8 N fins) drives clk_out. The inn side is a dummy that loads inn like inp.

The stages run from switches, not from current sources. A tail under a self-biased inverter needs Vsg + Vgs + Vds,tail ≤ 0.665 V, which at ss and −40 °C leaves the tail in triode at any useful current density (the earlier version had −120 mV of margin at tt). The switches (48 fins each) are driven by a small detector on ib_buf: three 1-fin PMOS in series against a 2-fin NMOS mirror device, then an inverter. When the bias block powers down, ib_buf falls to 0 V, the switches open and a 1-fin PMOS holds the driver input high, so clk_out rests low and the buffer draws below 1 µA.

### Load on the tank

A review of the VCO plan found a growing differential mode near 1.7 GHz on the tank that went away with the buffer removed. With 200 kΩ of self-bias the input corner of the first stage sat near 1 GHz, where the inverter gain was already falling, so the input impedance rose with frequency and the buffer looked like a series RLC branch: its differential input capacitance went through zero at 0.8 GHz and stayed negative (down to −0.8 fF) up to 2 GHz at tt. Next to an active tank, such an inductive branch can add a resonance of its own. With 1 MΩ the corner is near 20 MHz, where the gain is flat, so the input is a plain RC at every frequency: its capacitance falls from 20 fF to about 1 fF and never crosses zero, and its conductance stays positive.

The bench checks this on a passive tank equivalent of 200 fF and 2 kΩ a side at 0.42 V, with the output buffer, the divide-by-2 and the feedback converter on it. It subtracts the admittance of a bare copy of the tank from the tank with its loads. A load conductance above zero from 10 MHz to 50 GHz means the loads absorb power at every frequency, so they cannot make a mode grow on any tank that is itself at rest. The divide-by-2 preamplifier is bistable, so the bench pulls 5 µA from one of its outputs to make the small-signal runs start from a latched state, as it rests, and not from its balanced point. A transient then kicks the tank by about 1.2 mV and counts rail crossings of clk_out and div_clk from 2 to 4 ns.

The same small-signal check was run once outside the bench (a scratch deck, not a row) on circuits/vco.sp as it stands, at band 15 with en low (tank near 0.1 V), with the same loads and the divide-by-2 latched. The net differential conductance of the tank with its loads stayed at or above 10 µS from 10 MHz to 50 GHz at tt, ss and ff, 125 °C, 0.665 V. At ff and at ss, −40 °C the operating point of the VCO with en low did not converge, so those two gave no figure.

Note that with the tank stopped and the bias on, clk_out rests near mid-rail (0.36 to 0.42 V), where the driver's trip point is. Only the feedback path has to be quiet when the tank stops, and skewing the driver to rest low cost 1 to 4 % of duty at ss.

### Offset

The offsets of the first stage cancel in its self-bias. What is left is the trip mismatch of the second stage against the first, divided by the first stage's gain, and of the driver against the second, divided by both. A scratch run of 30 fixed seeds at tt (each device given vt_sigma_fin1/√nfin of delvtrand, 150 mVpp, not a row and not the sign-off's mismatch bench) gave duties of 49.3 to 51.3 % at 4 GHz and 49.2 to 51.5 % at 6 GHz. Read through duty = 50 % + asin(Vos/A)/π with A = 75 mV, the worst seed is 3.6 mV, 0.048 A.

## Feedback converter

An NMOS pair (48 and 24 fins) on an 80 µA tail from ib_buf feeds a PMOS mirror (12 and 18 fins), and two inverters restore the output. The pair ratio and the mirror ratio together make a set input offset: with equal inputs the mirror sources three times what the narrow device sinks, so the middle node rests high, and inn must exceed inp by 32 to 50 mV before it falls. The divide-by-2 outputs swing 0.2 to 0.4 V, so the offset costs a few picoseconds of edge and the duty stays within 52 to 54 % at 5 GHz.

The offset follows temperature (n kT/q ln of the ratios, in moderate inversion), as does the divider swing, since both come from the constant-gm bias. The divider drives it DC-coupled, so a stopped divider holds div_clk at a fixed level, and with zero input the offset holds it high.

The pair's high input sits at vdd, so its tail and the mirror's low level sit near vdd less one Vgs (0.19 to 0.26 V). The first inverter (8 P, 1 N fins) trips near 0.42 V, midway between that low level and vdd. With 2 P and 4 N fins it tripped near 0.3 V, right at the low level, and the duty at 5 GHz was 69 %.

### Offset against noise

The bench sweeps inp with inn at vdd − 0.1 V to find the offset, runs .noise at that point, and divides the integrated output noise (1 MHz to 100 GHz) by the low-frequency gain there. With Gaussian noise and about 10 GHz of bandwidth an edge is then rarer than once a second from 8σ on, which is the row's limit. The devices are wide so that mismatch stays well below the set offset. A scratch run of 30 fixed seeds on the converter alone (vt_sigma_fin1/√nfin of delvtrand on each device, the same sweep as the bench, not a row) gave a 1σ spread of 5.8 to 6.0 mV at every corner, and the smallest offset of the 30 seeds was 27.7 mV at tt, 35.7 mV at ss, 20.7 mV at ff, 18.3 mV at ss and −40 °C and 35.8 mV at ff, 125 °C and 0.665 V, at least 80 times the input noise. With half these widths the spread at ss was 13.5 mV and one seed in 30 had its offset reversed (+6.8 mV). Note also that the divide-by-2 rests latched at full swing, so a stopped tank never gives the converter zero input in the first place; the set offset covers a divider that is itself balanced.

## Results

Command: `signoff sim signoff/rungyro.toml cml2cmos --corner C`, with `--at temp=-40` for ss at −40 °C and `--at temp=125 --at vdd=0.665` for ff at 125 °C and 0.665 V. The output buffer sees 150 mVpp differential at 0.42 V behind 100 Ω a side and drives 10 fF plus 2 fF. The feedback converter sees complementary pulses from vdd to vdd − 0.2 V with 25 ps edges behind 2.5 kΩ a side and drives 1 fF plus 1 fF. Both run from the real bias block. Edges are 20 % to 80 % of vdd.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| buffer duty at 4 GHz (%, 46 to 54) | 50.64 | 50.08 | 50.79 | 50.76 | 50.65 |
| buffer duty at 6 GHz (%, 46 to 54) | 50.76 | 49.78 | 51.01 | 50.97 | 50.69 |
| buffer rise, fall at 6 GHz (ps) | 19.3, 19.0 | 29.5, 26.6 | 13.1, 13.9 | 23.0, 22.9 | 18.0, 17.5 |
| buffer power at 5 GHz (mW, limit 0.8 at tt) | 0.112 | 0.096 | 0.148 | 0.062 | 0.141 |
| converter follows up to (GHz, limit ≥ 5.5; bench stops at 8) | 8 | 8 | 8 | 8 | 8 |
| converter duty at 5 GHz (%) | 53.2 | 52.2 | 53.8 | 52.8 | 52.9 |
| converter power at 5 GHz (mW, limit 0.3 at tt) | 0.063 | 0.062 | 0.067 | 0.040 | 0.086 |
| converter tail margin (mV, limit 30) | 136 | 90.1 | 182 | 93.7 | 113 |
| converter offset (mV) | −41.3 | −49.3 | −34.8 | −32.3 | −49.8 |
| converter input noise (µV rms) | 207 | 261 | 231 | 223 | 277 |
| offset over noise (limit ≥ 8) | 199 | 189 | 151 | 145 | 180 |
| least load conductance on the tank (µS, limit ≥ 0) | 0.145 | 0.269 | 0.085 | 0.170 | 0.120 |
| least load capacitance on the tank (fF) | 1.68 | 1.48 | 1.19 | 1.50 | 1.76 |
| tank swing 3 ns after the kick, over the swing after it (limit ≤ 1) | 0.0087 | 0.0072 | 0.0040 | 0.0113 | 0.0072 |
| rail crossings at rest, clk_out and div_clk (limit 0) | 0 | 0 | 0 | 0 | 0 |
| power-down current, buffer and converter (µA) | 0.013, 0.004 | 0.26, 0.09 | 0.001, 0.000 | 0.000, 0.000 | 0.56, 0.17 |
| core time of the bench (s) | 75 | 62 | 51 | 46 | 28 |

The core time is ngspice's total analysis time from the run log. It moves by more than a factor of two with the load of the machine (the tt run shared the machine with two other jobs, the ff, 125 °C run with none).
