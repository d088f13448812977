rungyro datasheet
=================

rungyro makes a 4.0 to 6.0 GHz sampling clock from a 250 MHz reference on
ASAP7 LVT FinFETs at 0.7 V. It is an integer-N charge-pump PLL (N = 16 to
24 in steps of 2) whose oscillator is a gyrator-C active-inductor resonator.
Every figure here comes from a schematic simulation in ngspice 45 with the
kit's BSIM-CMG models (nothing is drawn), and each names the run that made
it. Random jitter and phase noise are not given yet: ngspice has no periodic
noise analysis, and the estimate from .noise and the ISF (model/noise.py) is
not built yet.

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

Each figure comes from the whole sign-off run of ``bash .ci/run`` on a fresh
clone of commit 8b71b74 (section "CI" below), which runs every bench at
every corner through ``signoff run signoff/rungyro.toml``; its runs are
under build/signoff/rungyro/spec/BENCH/CORNER. A row measured at more than
one temperature or supply gives its worst point at each corner. "Pending"
rows stand on signoff/pending with their reason.

.. include:: results.rst

A row with no value at some corner shows none: random jitter, duty under
mismatch and the flow are not built, and the rows of the model calibrated
cold and run hot print no figure at ss, where one ratio is lost. Their
figures at tt and ff are 55.1° and 58.1° of margin and 6.74 to 9.92 and
8.21 to 11.8 MHz of bandwidth (model bench, CI).

The loop rows are from CI's ``loop`` bench, the whole transistor loop
through a −100 ps reference phase step at N = 20 and 5.0 GHz, at every
corner (1324 to 1450 core-seconds a corner in CI). The control is set up front
from a pump deck and an oscillator deck, so the loop deck runs once. The
reference follows fb through the pre-roll with the pump on, and a clock
takes it over for the step, so the step is a pure phase step; fast stays
high through the run. The run goes on until 16 cycles are locked, and the
spur is read over those 16. The loop notes give every figure and the runs
made while the bench was built.

The model's rows are from the ``model`` bench, which measures the blocks at
the corner, fits the model and runs it (behavioural model notes). The least
bandwidth is at ss and the most at ff and −40 °C, since Kvco/f at the 5 GHz
band is about 0.8 per volt at ss and 1.4 at ff. Note that the model's own
fit of Kvco read 14 % (tt) and 27 % (ss) below the transistor loop deck's
in the runs on 785865d, so the phase margin and bandwidth rows rest on the
lower Kvco (loop notes). The model's step follows the transistors' within
the 20 % of model_peak_error and model_settling at every corner, with the
control's common mode as a node of its own.

VCO
---

The tuning curves at each corner are in ``doc/plots/tuning_tt.png``,
``tuning_ss.png`` and ``tuning_ff.png``, drawn by ``benches/tuning_plot.py``
from the vco bench's runs (``signoff sim signoff/rungyro.toml vco --corner
C``). Each band is measured at its own calibrated trim, q_stop + 10, with
q_stop from a small-signal run of the tank and the real bias block. The
first table gives f at each band's centre (vcp − vcn = 0), Kvco/f there and
q_stop, from CI's vco runs.

.. include:: vco_bands.rst

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

No block senses temperature, and the codes are fixed at calibration, so f at
the calibrated band, trim and control must stay inside the fine range from
−40 to 125 °C and over the supply's ±5 %. The vco bench keeps the 25 °C codes
of the five used bands (those whose calibrated centres lie nearest 4.0, 4.5,
5.0, 5.5 and 6.0 GHz) and runs them at −40 and 125 °C and at vdd ± 17.5 mV,
each from its own operating point. The second table gives, for each used
band, f at fixed codes at the three temperatures, how much Kvco/f spreads
over them, the supply pushing over Kvco, and the fine range left on each
side once the calibration offset (half the step to the neighbouring band),
the temperature span and a 35 mV supply move are taken off it.

.. include:: vco_drift.rst

ib_vco follows a curved law that the bias block makes from its core
current less the output of a weak-inversion squarer, and a degenerated
first mirror in the VCO adds the rest of the rise behind the control input
(VCO notes, Temperature law). The pump's current is a copy of ib_vco, so
Icp × Kvco holds within 1.13, 1.09 and 1.21 times over temperature at tt,
ss and ff (row model_loop_gain_temp). Band 1 at ff is the exception: at
125 °C its chain rail's feedback device nears triode, and f rises 2.9 %
(rows vco_temp_drift and vco_kvco_temp, pending).

Supply
~~~~~~

The IP runs from one 0.70 V supply (±5 %); the bias core and the VCO's
mirror chain sit on local rails inside it. Supply pushing at the used bands
is 0.49 to 0.93 times Kvco, 2.5 to 4.5 GHz/V. The loop analysis turns the
pushing into what the supply may carry (``python -m model.loop --pushing
GHZ_PER_V FIT.json`` on the model bench's fits of commit 785865d, over every
lock point and filter case):

.. list-table::
   :header-rows: 1

   * - Corner, pushing used
     - Ripple at 250 MHz for a −32 dBc spur (mV)
     - White noise for 1 ps rms, 10 kHz to 100 MHz (nV/√Hz)
   * - tt, 3.13 GHz/V (band 9, the most at tt)
     - 4.0
     - 12.8
   * - ss, 4.47 GHz/V (band 11)
     - 2.8
     - 7.9
   * - ff, 4.35 GHz/V (band 7)
     - 2.9
     - 10.6

So the supply must carry at most about 2.8 mV of ripple at the reference
frequency and 8 nV/√Hz of noise, or be filtered to that at the IP's pins.
These are estimates from the model's transfer and the pushing, not from a
transistor run with a noisy supply.

Loop
----

.. list-table::
   :header-rows: 1

   * - Figure (CI, ``loop``)
     - tt
     - ss
     - ff
   * - band, trim
     - 6, 23
     - 9, 27
     - 4, 24
   * - control at the step (mV)
     - −0.02
     - 19.8
     - 0.48
   * - first error, overshoot (ps)
     - −100.2, 21.6
     - −100.3, 27.5
     - −100.1, 27.2
   * - settling time (ns)
     - 228
     - 348
     - 204
   * - frequency moved over the settling (ppm)
     - 17
     - 39
     - −10
   * - locked cycles
     - 17
     - 17
     - 17
   * - spur at clk_out over 16 locked cycles (dBc)
     - −57.1
     - −57.0
     - −53.9
   * - power of the whole IP (mW)
     - 2.05
     - 2.29
     - 1.97
   * - core time of the bench (s)
     - 1324
     - 1450
     - 1362

The lock transients are ``doc/plots/lock_tt.png``, ``lock_ss.png`` and
``lock_ff.png``, the plots of these CI runs, with the model's step drawn over
the transistors' (loop notes). The divider chain of DR-8 (``make
divider-chain``, bench ``divchain``) drives the divide-by-2, its converter
and the counter from the VCO at band 15, its calibrated trim and the top of
the control: 8.19, 6.82 and 10.71 GHz at tt, ss and ff with no count error
(loop notes, section "Divider chain"). That run was made on the earlier
oscillator and not repeated on today's, whose top reaches 9.52, 7.51 and
11.9 GHz; the divide-by-2 alone divides to 16 GHz at every corner (row
div2_top) and the counter and converter behind it to 8 GHz, above half of
that top.

Model and logic
---------------

The model bench's lock from reset release, band search and trim included,
took 3.73 µs at tt (worst ratio N = 16), 3.69 µs at ss (N = 16) and 3.50 µs
at ff (N = 24) in CI. A lock window that fails sends the logic back to
acquisition inside one watchdog for acquisition and lock, and the re-trim
after a band move starts at the old band's q_stop + 5. The logic bench
(``signoff sim signoff/rungyro.toml logic``, its SV model of the analog
with the second VCO's bands at tt, ss and ff) locked every ratio by 3.59 µs
and the re-trim cases at margin 15 by 3.61 µs; logic.failures and
logic.unknown_outputs were 0, and both planted logic faults were caught in
CI (10 and 4 failures). ``doc/plots/model_codes.png`` shows the codes
against time in the model at tt, N = 20. The register map is in
doc/registers.rst.

Calibrated at one temperature end and run at the other, the model keeps
every ratio calibrated hot and run cold at every corner, and calibrated cold
and run hot at tt and ff. At ss, N = 24 in band 11 calibrated at −40 °C
leaves the control range at 125 °C (row model_cold_cal_hot_lost, pending), so
the loop must recalibrate on loss of lock there (CTRL.auto-relock).

Area
----

.. include:: area.rst

The loop filter holds 8.85 pF of the IP's capacitance (R1 = 4.8 kΩ and
C1 = 8.5 pF, floating between the two sides, C2 = 0.15 pF and 0.1 pF of
common mode a side). The floating filter of 4.2 pF met every row with the
earlier oscillator, whose Kvco/f was about half of today's, and the attempts
to keep it with a lower pump code are in the pump notes.

Block figures
-------------

Each block's notes (doc/notes/) give its bench, its command and its figures
at tt, ss, ff and the two crossings. The main ones:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - cp: Icp × res_scale at icode 8 against the plan's flat 10 µA (%), pending at ff, since Icp follows the oscillator's reference
     - 2.55
     - 4.41
     - 15.4
   * - cp: hold error at release (mV)
     - 1.70
     - 3.08
     - 0.90
   * - cp_mismatch: worst spur, worst offset over 30 seeds, Kvco at 5 GHz measured in the bench
     - −77.6 dBc, 5.86 ps, 5.48 GHz/V
     - −68.5 dBc, 7.58 ps, 4.11 GHz/V
     - −70.0 dBc, 7.66 ps, 7.16 GHz/V
   * - pfd: reset pulse (ps), limit 40 to 80
     - 54.7
     - 65.4
     - 47.7
   * - pfd: wide threshold (ps)
     - 229.8
     - 249.7
     - 214.5
   * - div2: top input (GHz), limit ≥ 11
     - 16
     - 16
     - 16
   * - cml2cmos: buffer duty at 4 / 6 GHz without mismatch (%)
     - 50.64 / 50.76
     - 50.08 / 49.78
     - 50.79 / 51.01
   * - cml2cmos_fb: offset over input noise, limit ≥ 8
     - 175
     - 173
     - 155
   * - counter: top clock (GHz), limit ≥ 5.5
     - 8
     - 8
     - 8

Simulation cost
---------------

ngspice costs about 27 µs a device-timepoint on this kit (``make cost``,
a 21-stage ring) on an idle machine. The cost of a core-second depends on
how many simulations share the machine: a run of the ring took 21 s alone,
24 to 26 s with 8 at once on the 8 cores and 34 to 44 s with 12 at once
(one other simulation ran beside each set). signoff
runs as many bench runs at once as there are cores, so each bench run is
one ngspice process (the vco bench's second worker went in commit 6024157).
The core time of each bench in the whole sign-off run below, as the command
benches print it (CPU time of the bench and its ngspice runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - vco
     - 744
     - 994
     - 1128
   * - loop (whole loop at every corner)
     - 1324
     - 1450
     - 1362
   * - model
     - 814
     - 618
     - 731
   * - cp_mismatch (with its own oscillator run for Kvco)
     - 172
     - 121
     - 252
   * - fault model_filter_c2 (model bench at tt)
     - 789
     -
     -

These come to 10,499 core-seconds, 175 core-minutes. CI itself prints the
CPU time of every process it started and waited for (bash's ``times``):
11,879 s, 198.0 core-minutes, for the whole of CI. That holds the sign-off
with its three faults, the deck benches and the logic bench, and also the
set-up, the build and the tests, so the whole of CI stays within the
200 core-minutes with 2 to spare; the vco bench at ff (1128 s) and the
model bench (row model_core_time, pending) are where it must shrink next.
The longest bench run was the loop at ss, 1450 s of core time and 1469 s of
wall time, within the 30 minutes a bench and corner.

CI
--

One ``bash .ci/run`` on a fresh clone of commit 8b71b74 in the project's
parent folder, with an empty HOME, on the 8 cores of this machine, took
2933 s (49 minutes) from build to verdict, the spec check 1998 s and the
faults 791 s of it. Its CPU time was 11,879 s (198.0 core-minutes). Its last
line was ``SIGNOFF OPEN``: 89 of the 108 rows were met, every failure stands
on the pending list, and the three planted faults were caught (10 and 4
logic failures, and 39.1° against 45 for the filter's C2 slip). On a 2-core
machine the same 198 core-minutes would take about 99 minutes, if the load
raised the cost of a core-second no more than it did here.
