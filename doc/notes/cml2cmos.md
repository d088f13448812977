# cml2cmos: CML-to-CMOS converter

The converter turns a small differential clock into one rail-to-rail output. Each input is AC-coupled through 40 fF into a CMOS inverter whose input and output are joined by 200 kΩ, so each inverter sits at its own trip point whatever the common mode and offset of the stage in front. The two input inverters share one NMOS tail mirrored from ib_buf, which makes the first stage a pseudo-differential pair that uses both input phases and rejects common mode. A second stage is an exact copy of the first and is DC-coupled to it. Its output rests at the same self-bias point (0.36 to 0.39 V over the corners) without a second coupling capacitor, and a single inverter then drives the load.

| Port | Direction | Notes |
|---|---|---|
| inp, inn | in | differential clock, any common mode (AC-coupled) |
| out | out | rail-to-rail clock |
| ib_buf | in | gate of the bias block's NMOS diode (5 µA per fin), sets both stage tails |

The same subcircuit serves after div2 (2.0 to 4.3 GHz into the counter clock, about 1 fF) and as the output buffer from the tank (4 to 6.2 GHz into 10 fF plus 2 fF of wire). It has 12 devices, the full budget.

## Use of ib_buf

Self-biased inverters draw crowbar current at their trip point regardless of any bias. We feed both gain stages from tails on ib_buf, so the current is set by the bias block and falls to zero when pd pulls ib_buf to vss. With the tails off, the NMOS sources float up, the second-stage outputs are pulled to vdd and the output inverter rests low with no static current. The tails run with only about 60 mV across them at tt, so they act partly as switches, and the stage current is shared between the tail and the inverter devices.

## Duty cycle

The output inverter has 10 PMOS fins and 8 NMOS fins. With 8 and 8 fins the output rise at ss was 37 ps against a 27 ps fall, and the duty cycle at 6 GHz fell to 46.4 %. With 12 PMOS fins tt moved to 52.5 %. At 10 fins every corner is between 49.9 % and 51.9 %.

An earlier version gave the second stage a larger tail (24 fins against 16 in the first stage). Its output then rested at 0.14 V, far from the trip point of the output inverter, and the duty cycle at tt was 52.6 %. Making the second stage an exact copy fixed the rest level.

## Stopped clock

With zero differential input every stage sits at its self-bias point. The output inverter's trip point is a little below the rest level of the second stage, so the output rests low (0.04 to 0.09 V). There is no hysteresis. That offset is small once referred to the input, because it is divided by the gain of two stages, so device noise can make the converter after div2 toggle when the VCO is stopped. A transient run without noise cannot show this.

A deliberate input-referred offset Vos would stop the toggling at the cost of duty cycle in the output buffer. For a sine of amplitude A the duty cycle moves by asin(Vos/A)/π, so 5 mV against the 75 mV differential amplitude of a 150 mVpp input costs about 2.1 %. We have not added one, since the ±4 % window must also hold the mismatch spread.

## Results

From `python3 -m rungyro.bench benches/cml2cmos_tb.sp --corner <corner>`, with 150 mVpp differential behind 100 Ω a side. The buffer drives 10 fF plus 2 fF, and the converter drives 1 fF plus 1 fF. Edges are 20 % to 80 % of vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| buffer duty cycle at 4 GHz (%) | 51.3 | 50.7 | 51.5 |
| buffer duty cycle at 6 GHz (%) | 51.1 | 49.9 | 51.5 |
| buffer rise, fall at 6 GHz (ps) | 19.6, 19.0 | 29.8, 26.7 | 13.5, 13.9 |
| buffer power at 4 GHz (mW) | 0.081 | 0.073 | 0.097 |
| buffer power at 6 GHz (mW) | 0.097 | 0.087 | 0.115 |
| converter duty cycle at 2 GHz (%) | 51.7 | 51.9 | 51.4 |
| converter duty cycle at 4 GHz (%) | 51.3 | 51.0 | 51.3 |
| converter power at 2 GHz (mW) | 0.055 | 0.050 | 0.069 |
| output rest level, zero input (V) | 0.067 | 0.087 | 0.051 |

Power is well under the 0.3 mW and 0.8 mW allowances.

## Open points

The mismatch run (30 seeds) and the input-referred offset against the 0.12 limit have not been run. The first stage has 12 fins a device for that reason, and offsets of the stages after it are divided by its gain. Both tails see ib_buf from an ideal 20 µA reference in this bench, and the power-down current and the crossings have not been simulated.
