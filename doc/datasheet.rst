rungyro datasheet
=================

rungyro makes a 4.0 to 6.0 GHz sampling clock from a 250 MHz reference on
ASAP7 LVT FinFETs at 0.7 V. It is an integer-N charge-pump PLL (N = 16 to
24 in steps of 2) whose oscillator is a gyrator-C active-inductor resonator.
Every figure here comes from a schematic simulation in ngspice 45 with the
kit's BSIM-CMG models (nothing is drawn), and each names the run that made
it. Random jitter and phase noise are not given yet: ngspice has no periodic
noise analysis, and the estimate from .noise and the ISF is part of the
model, which is not built.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res_scale, cap_scale
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - 1.00
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - 1.15
   * - ff
     - ff
     - 0.735 V
     - −40 °C
     - 0.85

Ports of the top level
----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, CMOS levels
   * - clk_out
     - out
     - sampling clock, drives 10 fF
   * - pd
     - in
     - power-down of bias, VCO, dividers and pump
   * - fast
     - in
     - bypasses the ib_vco filter while the bias starts
   * - en
     - in
     - VCO enable; the tank starts from a built-in imbalance
   * - hold
     - in
     - shorts the pump outputs at their common mode (loop open, control at the band centre)
   * - band[3:0]
     - in
     - band code, decoded to thermometer legs in the VCO
   * - trim[4:0]
     - in
     - loss trim; q = 31 has the most negative conductance
   * - m[3:0]
     - in
     - counter ratio M = 8 to 12, so N = 2M
   * - icode[3:0]
     - in
     - pump current, Icp = icode × 1.25 µA

Results against the specification
---------------------------------

The figures below are from one whole sign-off run (``bash .ci/run`` on a
fresh clone, which runs ``signoff run signoff/rungyro.toml``). The ``vco``
bench measures every band at both ends of the control window at its
calibrated trim; the ``loop`` bench is the whole transistor loop through a
100 ps phase step, band and trim preset by the same trim search.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
   * - range_low, vco.fmin_ghz
     - ≤ 3.9
     - not printed
     - not printed
     - 4.25
     - pending
   * - range_high, vco.fmax_ghz
     - ≥ 6.2
     - 7.14
     - 5.18
     - 9.43
     - pending
   * - band_overlap, vco.overlap_pct
     - ≥ 10
     - not printed
     - not printed
     - not printed
     - pending
   * - lock_typical, loop.locked_cycles
     - ≥ 8
     - 15
     - 
     - 
     - met
   * - lock_corners, loop.locked_cycles
     - ≥ 8
     - 15
     - 0
     - no value (fb not steady by 80 ns)
     - pending
   * - reference_spur, loop.spur_dbc
     - ≤ −32
     - −60.2
     - not read
     - not read
     - pending
   * - power, loop.power_mw
     - ≤ 13 (stretch 9)
     - 1.35
     - 
     - 
     - met

Every other row of the specification (loop stability and bandwidth, lock
time, random jitter, duty cycle under mismatch, the model's agreement, the
logic and its flow) belongs to a part that is not built yet and stands on
the pending list.

The vco bench exits non-zero at every corner, because bands fail: at tt
bands 0 to 4, 12 and 13 latch at start-up or do not start within 30 ns, at
ss the same bands, and at ff bands 8 and 12. Where a band fails, no overlap
can be judged across it, and the bench also finds the measured band centres
out of order (band 8 below band 7 at tt), so overlap_pct is not printed.
Beside the rows it printed, at the band nearest 5 GHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, calibrated q
     - 8, 5
     - 15, 21
     - 1, 31
   * - f at the centre of the control (GHz)
     - 4.996
     - 4.885
     - 4.899
   * - Kvco at the low end, centre, high end (GHz/V)
     - 3.00, 2.80, 2.59
     - 4.51, 3.47, 2.43
     - 1.66, 1.47, 1.28
   * - Kvco/f at the centre (per volt)
     - 0.56
     - 0.71
     - 0.30
   * - amplitude at the calibrated q, centre / least over the window (mVpp)
     - 170 / 140
     - 174 / 158
     - 85 / 51
   * - least amplitude over every measured band (mVpp)
     - 81
     - 53
     - 50
   * - least tail Vds (mV)
     - 76
     - 83
     - 66
   * - VCO supply at that band (µA)
     - 1195
     - 1771
     - 843
   * - band runs, wall time on two cores (s)
     - 914
     - 871
     - 806

The bench's bias stand-in feeds 20 µA/res_scale into the ib_vco diode, which
is 17.4 µA at ss and 23.5 µA at ff, while the bias block gives about 21.4 and
19.7 µA there. In the loop the ss and ff bands therefore run about two bands
away from the bench's choice, which is why the loop does not lock there yet.

Resistor spread alone (DR-4), ``make dr4``: the vco bench at tt with
res_scale 0.85 gave fmin 3.28 GHz and fmax 7.48 GHz, with band 12 failing
and overlap not printed. With res_scale 1.15, only bands 7, 14 and 15 started (the
others latched or stayed below 60 mVpp at q = 31), fmax was 6.81 GHz and
fmin and overlap were not printed. Both runs exit non-zero.

The divider chain (DR-8), ``make divider-chain``: with the VCO at band 15,
q = 31 and the top of the control, started from power-up, the tank did not
oscillate at tt or ss, so no count error could be read there. At ff it ran at 15.06 GHz, far above every
band measured by the vco bench (a mode of the tank outside the band plan),
and the chain divided it with no count error over 11 fb periods. The run is
a miss at tt and ss and stands open.

Block figures
-------------

Each block has its own testbench in ``benches/``, run through
``python3 -m rungyro.bench benches/NAME_tb.sp --corner C``, fed through a real
source impedance and loaded by its next stage. The tt column is from one
``make blocks CORNER=tt`` run of this tree. The ss and ff columns are from
the same benches run per corner while each block was designed, on the
circuits as committed (the counter's ss and ff after its last change).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - bias: ib_vco mirror, 40 fins (µA)
     - 200.4
     - 214.4
     - 196.9
   * - bias: ib_vco within its final value 100 ns after pd falls, bypass on (%)
     - 0.0004
     - −0.005
     - 0.0006
   * - bias: power (mW) / supply current with pd high (µA)
     - 0.069 / 0.35
     - 0.071 / 0.43
     - 0.070 / 0.43
   * - bias: least Vds − Vdsat (mV)
     - 182
     - 67
     - 251
   * - div2: output at 8.0 GHz in, 100 mVpp (GHz)
     - 4.000
     - 4.000
     - 3.999
   * - div2: toggles in 5 ns with zero input
     - 0
     - 0
     - 0
   * - div2: power at 8 GHz (mW)
     - 0.317
     - 0.274
     - 0.352
   * - cml2cmos as output buffer: duty at 4.0 / 6.0 GHz, 150 mVpp, no mismatch (%)
     - 51.3 / 51.1
     - 50.7 / 49.9
     - 51.5 / 51.5
   * - cml2cmos: rise / fall at 6 GHz into 12 fF (ps)
     - 19.6 / 19.0
     - 29.8 / 26.7
     - 13.5 / 13.9
   * - counter: ratio at M = 8, 10, 12 up to the corner's top clock (4.0, 3.5, 4.3 GHz)
     - exact
     - exact
     - exact
   * - counter: clk to out (ps) / pulse width at M = 8, top clock (ps)
     - 17.8 / 510
     - 23.5 / 587
     - 13.7 / 472
   * - pfd: reset pulse (ps), limit 40 to 80
     - 53.7
     - 64.1
     - 47.1
   * - pfd: up − dn at ±100 ps offset (ps)
     - 99.99 / −100.03
     - 100.12 / −100.19
     - 99.99 / −100.01
   * - cp: Icp at icode 8 over outputs at 0.39 to 0.51 V (µA)
     - 9.55 to 10.29
     - 9.98 to 10.60
     - 9.48 to 10.50
   * - cp: worst Icp error against 10 µA (%)
     - 4.5
     - 6.0
     - 5.2
   * - cp: hold, outp − outn 20 ns after a 120 mV start (mV)
     - 1.17
     - 1.41
     - 0.86
   * - cp: power at icode 8 in lock (µW)
     - 48
     - 45
     - 52

The pump's common mode comes from a divider at 0.643 vdd: 0.450 V at tt,
0.428 V at ss and 0.473 V at ff. The counter's clock figures leave out the
clock driver. Duty under mismatch (the buffer bench over 30 seeds) is not
built yet.

Simulation cost
---------------

The cost of ngspice on this kit was measured first, with a 21-stage ring of
2-fin LVT inverters at tt (``make cost``, deck ``benches/ring_cost.sp``): 42
devices over 4,012 time points took 4.58 s, so one device-timepoint costs
about 27 µs (about 3.4 Newton iterations a point).

From that figure the whole transistor loop (about 300 devices, steps of
2 ps or less, about 400 ns) was estimated at 6e7 device-timepoints, or 27
minutes a corner. The loop as built has 354 devices, and its runs cost 37 to
40 µs a device-timepoint, because the OSDI models take more iterations near
the digital edges. How long a lock run takes depends mostly on how far the
band centre lies from 5.0 GHz in hold, since the loop must then acquire
frequency before the 100 ps step settles. In the sign-off run the tt lock run had 360 devices and
7.6e7 device-timepoints and took 2,833 s (47 minutes) of ngspice, with the
other benches of the run beside it; it ended 421 ns into the run, settled,
with 15 locked cycles. At ss it took 3,087 s for 8.7e7 device-timepoints and
did not settle. Both are over the 30-minute limit a corner. The split that
the specification allows for that case was built and tried at tt and
missed (design notes), so the loop bench still runs the whole transistor
loop, and the overrun stands on the pending list.

At tt the band chosen by the trim search (band 8, q = 5) ran about 0.5 %
below 5.0 GHz in hold, so the 100 ps step was followed by a frequency
acquisition: the phase error swung from −105 ps to +128 ps and then decayed
with a time constant of about 130 ns, near the filter's R1·C1 of 120 ns
(doc/plots/lock_tt.png). The control settled 10 mV above the band centre.
Power in lock at tt was 1.35 mW for the whole chip, buffer included.

CI
--

One ``bash .ci/run`` on a fresh clone of this tree, on 8 cores with an empty
HOME, took about 58 minutes, of which the sign-off's spec check took 3,431 s
(the vco benches about 15 minutes a corner on two cores each, beside the
three lock runs). Its verdict line was SIGNOFF OPEN, with lock_typical and
power met. That run's last step, the Makefile's check of the verdict line,
then failed, because it expected the line to end after the verdict; the
check now accepts the text that follows it. The run after that fix has not
been timed here.

Plots
-----

``doc/plots/lock_tt.png`` comes from ``make lock-tt`` run on a fresh clone
with an empty HOME. That run gave the same figures as the sign-off run (15
locked cycles, 1.35 mW, −60.2 dBc) in 2,276 s of ngspice on an otherwise idle
machine. ``doc/plots/tuning_tt.png`` is drawn from the figures the sign-off run's tt vco bench printed
(``make tuning-plot``).
