# div2: CML divide-by-2

The divider is a static CML master-slave loop behind a one-stage clock preamplifier. The preamplifier is an NMOS pair with 1.7 kΩ loads. It amplifies the 100 mVpp tank signal so that the clock pairs of the latches steer nearly all of their tail current, which the tank signal alone cannot do near threshold. Each latch has a tail mirrored from vb_cml, a clock pair, a data pair and a cross-coupled pair, with 4 kΩ loads (ideal resistors scaled by res_scale). The slave outputs are the block outputs, and they feed the master crossed, which gives the division.

| Port | Direction | Notes |
|---|---|---|
| inp, inn | in | VCO tank, common mode near 0.42 V, 100 mVpp differential or more |
| outp, outn | out | about 0.7 Vpp differential, high level at vdd |
| vb_cml | in | gate of the bias block's NMOS diode (5 µA per fin) |

Tail currents at tt are 300 µA for the preamplifier and 120 µA for each latch. The block has 17 devices against a budget of 24.

## Stopped clock

A plain CML loop rings by itself when the clock stops, because both clock devices then carry half of the tail and each latch is a regenerative inverter. We first tried a symmetric latch without the preamplifier. It either sat at balance and ignored a 100 mVpp clock (loads of 1.5 kΩ and 2 kΩ) or ran at 25 to 30 GHz on its own (3 kΩ), whatever the clock.

The fix is a deliberate imbalance in every clock pair. The hold device has 24 fins and the track device 6, so with a static clock the cross-coupled pair takes about 80 % of the tail and every latch holds its state. The loop then stops in one of its two states instead of oscillating. The amplified clock overcomes the imbalance, which is worth roughly n·kT/q·ln 4, about 90 mV of clock near threshold, and the output duty cycle stays 50 % because each latch changes state once per input period. With a 2 : 1 imbalance (8 and 24 fins) the loop still ran at about 1 GHz at ss with zero input, so 4 : 1 was kept.

The latch pairs have 16 and 24 fins so that their gate-source voltage stays low and the clock pair underneath stays saturated. With 8-fin pairs the clock devices had only 50 mV across them and the split set by the fin ratio was lost.

Note that a symmetric netlist started from its DC point sits at exact balance in a noiseless simulation. The testbench therefore sets an initial state with `.ic`.

## Results

From `python3 -m rungyro.bench benches/div2_tb.sp --corner <corner>`, with 100 mVpp differential behind 75 Ω a side, 2 fF on each input, 1 fF on each output and a cml2cmos instance as the load.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_out at 3 GHz in (GHz) | 1.4998 | 1.4999 | 1.4997 |
| f_out at 8 GHz in (GHz) | 3.9995 | 3.9998 | 3.9994 |
| f_out at 8.5 GHz in (GHz) | 4.2495 | 4.2498 | 4.2494 |
| output swing at 3 GHz (Vpp differential) | 0.81 | 0.81 | 0.74 |
| output swing at 8 GHz (Vpp differential) | 0.73 | 0.68 | 0.70 |
| power at 8 GHz (mW) | 0.32 | 0.27 | 0.35 |
| toggles in 5 ns with zero input | 0 | 0 | 0 |

The 8.5 GHz point covers the top of every corner (7 GHz at ss, 8 GHz at tt, 8.5 GHz at ff). Power is well under the 0.8 mW allowance, so the tails can be raised if the VCO turns out faster than assumed.

## Open points

The bench uses an ideal 20 µA reference into the bias diode at every corner, so the constant-gm tracking of the real bias block is not yet included. The crossings (ss at −40 °C, ff at 125 °C and 0.665 V), mismatch and the least headroom margin have not been run. The preamplifier input pair has 30 fins a side, and that load on the tank still has to be checked in the VCO bench.
