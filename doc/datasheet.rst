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
clone of commit e3eb46c (section "CI" below), which runs every bench at
every corner through ``signoff run signoff/rungyro.toml``; its runs are
under build/signoff/rungyro/spec/BENCH/CORNER.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, status
   * - range_low, vco.fmin_ghz
     - ≤ 3.9
     - 2.71
     - 2.46
     - 3.36
     - vco, met
   * - range_high, vco.fmax_ghz
     - ≥ 6.2
     - 8.21
     - 6.89
     - 10.7
     - vco, met
   * - band_overlap, vco.overlap_pct
     - ≥ 10
     - 46.8
     - 20.9
     - 59.4
     - vco, met
   * - lock_typical, lock_corners, loop.locked_cycles
     - ≥ 8
     - 11
     - 11
     - 11
     - loop, met
   * - reference_spur, loop.spur_dbc at clk_out
     - ≤ −32 dBc
     - −78.0
     - −73.7
     - −84.8
     - loop, met
   * - power, loop.power_mw
     - ≤ 13 (stretch 9)
     - 2.07
     - 2.36
     - 2.03
     - loop, met at tt
   * - phase_margin, model.pm_deg
     - ≥ 45°
     - 52.9
     - 56.3
     - 47.4
     - model, met
   * - bandwidth_low, model.bw_min_mhz
     - ≥ 5 MHz
     - 11.6
     - 5.91
     - 14.9
     - model, met
   * - bandwidth_high, model.bw_max_mhz
     - ≤ 25 MHz
     - 18.0
     - 11.8
     - 23.2
     - model, met
   * - lock_time, model.lock_us
     - ≤ 5 µs
     - 3.85
     - 3.59
     - 3.64
     - model, met
   * - model_peak_error, loop.peak_error_pct
     - ≤ 20 %
     - 34.0
     - 51.8
     - 11.4
     - loop, pending at tt and ss
   * - model_settling, loop.settle_error_pct
     - ≤ 20 %
     - 4.1
     - 7.3
     - 11.8
     - loop, met
   * - logic_bench, logic_reset
     - 0, 0
     - 0, 0
     -
     -
     - logic, met
   * - random_jitter
     - ≤ 5 ps at ss
     -
     -
     -
     - not built
   * - duty_low, duty_high
     - 46 to 54 %
     -
     -
     -
     - not built (buffer over mismatch)
   * - flow_setup, flow_hold, flow_routing
     -
     -
     -
     -
     - not built

The loop rows are from CI's ``loop`` bench, the whole transistor loop
through a −100 ps reference phase step at N = 20 and 5.0 GHz, at every
corner (1139 to 1394 core-seconds a corner in CI). The reference follows
fb through the pre-roll with the pump on, and a clock takes it over for the
step, so the step is a pure phase step; fast stays high through the run.
The loop notes give every figure and the runs made while the bench was
built.

The model's rows are from the ``model`` bench, which measures the blocks at
the corner, fits the model and runs it (behavioural model notes). The loop
analysis takes the pump's gain at ±5 ps of phase error, 1.27 to 1.39 times
its settled current, from the pulse run. The least bandwidth, 5.91 MHz, is
at ss, where the VCO's Kvco/f is 0.37 to 0.39 per volt at 125 °C, and the
most, 23.2 MHz with 47.4° of margin, at ff. The model's step follows the
transistors' within 2 ps up to the zero crossing and settles within 12 %,
but it overshoots 11.7 ps against 8.8 ps at tt and 9.5 ps against 6.3 ps
at ss, so model_peak_error stays pending there (loop notes, section "Model
against transistors").

VCO
---

The tuning curves at each corner are in ``doc/plots/tuning_tt.png``,
``tuning_ss.png`` and ``tuning_ff.png``, drawn by ``benches/tuning_plot.py``
from the vco bench's runs (``signoff sim signoff/rungyro.toml vco --corner
C``). Each band is measured at its own calibrated trim, q_stop + 10, with
q_stop from a small-signal run of the tank and the real bias block. The
table gives f at each band's centre (vcp − vcn = 0), Kvco there, and the
supply pushing (f at the centre with vdd 35 mV lower, as GHz per volt), from
the same runs.

.. list-table::
   :header-rows: 1

   * - Band
     - tt f (GHz)
     - tt Kvco (GHz/V)
     - tt pushing (GHz/V)
     - ss f
     - ss Kvco
     - ss pushing
     - ff f
     - ff Kvco
     - ff pushing
   * - 0
     - 2.90
     - 1.72
     - 8.1
     - 2.57
     - 0.99
     - 5.3
     - 3.66
     - 2.61
     - 11.0
   * - 1
     - 3.13
     - 1.86
     - 8.4
     - 2.77
     - 1.08
     - 5.6
     - 3.93
     - 2.80
     - 11.9
   * - 2
     - 3.38
     - 2.02
     - 8.9
     - 2.91
     - 1.14
     - 5.5
     - 4.23
     - 2.98
     - 12.6
   * - 3
     - 3.65
     - 2.19
     - 9.0
     - 3.13
     - 1.24
     - 5.6
     - 4.53
     - 3.19
     - 13.4
   * - 4
     - 3.92
     - 2.33
     - 9.3
     - 3.37
     - 1.33
     - 6.0
     - 4.86
     - 3.37
     - 14.1
   * - 5
     - 4.10
     - 2.44
     - 9.7
     - 3.55
     - 1.41
     - 6.1
     - 5.21
     - 3.60
     - 15.3
   * - 6
     - 4.42
     - 2.61
     - 10.1
     - 3.82
     - 1.52
     - 6.5
     - 5.59
     - 3.83
     - 16.3
   * - 7
     - 4.76
     - 2.80
     - 11.1
     - 4.11
     - 1.64
     - 6.8
     - 5.99
     - 4.07
     - 17.2
   * - 8
     - 5.01
     - 2.88
     - 11.7
     - 4.29
     - 1.68
     - 7.5
     - 6.34
     - 4.18
     - 18.9
   * - 9
     - 5.39
     - 3.07
     - 12.5
     - 4.62
     - 1.80
     - 8.1
     - 6.78
     - 4.43
     - 19.7
   * - 10
     - 5.79
     - 3.28
     - 13.6
     - 4.83
     - 1.88
     - 8.3
     - 7.25
     - 4.68
     - 21.0
   * - 11
     - 6.02
     - 3.39
     - 13.7
     - 5.20
     - 2.02
     - 8.8
     - 7.74
     - 4.96
     - 21.8
   * - 12
     - 6.44
     - 3.58
     - 14.7
     - 5.44
     - 2.09
     - 9.6
     - 8.24
     - 5.22
     - 23.2
   * - 13
     - 6.91
     - 3.82
     - 15.6
     - 5.85
     - 2.24
     - 10.2
     - 8.79
     - 5.51
     - 24.3
   * - 14
     - 7.16
     - 3.92
     - 16.1
     - 6.11
     - 2.34
     - 10.2
     - 9.38
     - 5.81
     - 25.5
   * - 15
     - 7.68
     - 4.18
     - 16.9
     - 6.57
     - 2.50
     - 11.0
     - 9.98
     - 6.13
     - 26.7

Other figures of the same runs (the VCO notes give all of them):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - band steps (%)
     - 3.57 to 7.92
     - 4.23 to 7.83
     - 5.92 to 7.58
     - 3 to 10
   * - q_stop over the bands
     - 14 to 17
     - 16 to 21
     - 16
     - 4 to 21
   * - least swing at the calibrated trim (mVpp)
     - 186
     - 230
     - 168
     - ≥ 150
   * - tank common mode (V)
     - 0.423 to 0.444
     - 0.396 to 0.418
     - 0.446 to 0.464
     - 0.35 to 0.48
   * - least tail Vds − Vdsat at the .op (mV)
     - 83.5
     - 48.8
     - 109
     - ≥ 30
   * - least Vds − Vdsat through the swing (mV)
     - 59.7
     - 11.1
     - 88.5
     - ≥ 30 (pending at ss)
   * - fine range left for drift (%)
     - 0.97
     - −1.23
     - 2.48
     - ≥ 2 (pending at tt and ss)
   * - start, en to 90 % (ns)
     - 8.5
     - 6.0
     - 6.0
     - ≤ 30
   * - transistors
     - 111
     - 111
     - 111
     -

Supply pushing is large, 2.2 to 2.8 times f per volt, because the bias
block and the core both move with the supply.

Loop
----

.. list-table::
   :header-rows: 1

   * - Figure (CI, ``loop``)
     - tt
     - ss
     - ff
   * - band, trim
     - 8, 25
     - 10, 29
     - 4, 26
   * - control at the step (mV)
     - −0.84
     - 93.4
     - 40.3
   * - first error, overshoot (ps)
     - −100.3, 8.8
     - −100.2, 6.3
     - −100.4, 16.3
   * - settling time (ns)
     - 204
     - 228
     - 204
   * - locked cycles
     - 11
     - 11
     - 11
   * - spur at clk_out (dBc)
     - −78.0
     - −73.7
     - −84.8
   * - power of the whole IP (mW)
     - 2.07
     - 2.36
     - 2.03

The lock transients are ``doc/plots/lock_tt.png``, ``lock_ss.png`` and
``lock_ff.png``, from ``make lock-C`` runs of the same bench at icode 10
(loop notes). The divider chain of DR-8 (``make
divider-chain``, bench ``divchain``) drives the divide-by-2, its converter
and the counter from the VCO at band 15, its calibrated trim and the top of
the control: 8.19, 6.82 and 10.71 GHz at tt, ss and ff with no count error
(loop notes, section "Divider chain").

Model and logic
---------------

The model bench's lock from reset release, band search and trim included,
took 3.85 µs at tt (worst ratio N = 16), 3.59 µs at ss (N = 24) and 3.64 µs
at ff (N = 20) in CI. A lock window that fails sends the logic back to
acquisition inside one watchdog for acquisition and lock, and the re-trim
after a band move starts at the old band's q_stop + 5. The logic bench
(``signoff sim signoff/rungyro.toml logic``, its SV model of the analog
with the second VCO's bands at tt, ss and ff) locked every ratio by 3.59 µs
and the re-trim cases at margin 15 by 3.61 µs; logic.failures and
logic.unknown_outputs were 0, and both planted logic faults were caught in
CI (10 and 4 failures). ``doc/plots/model_codes.png`` shows the codes
against time in the model at tt, N = 20. The register map is in
doc/registers.rst.

Calibrated at one temperature end and run at the other, the model loses
every ratio at every corner: f at fixed codes rises about 15 % from −40 to
125 °C, beyond the fine range. The loop must recalibrate on loss of lock
(CTRL.auto-relock).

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
   * - cp: Icp error at icode 8 and 10 against the reference (%)
     - 4.40
     - 5.13
     - 3.05
   * - cp: hold error at release (mV)
     - 1.69
     - 3.14
     - 0.90
   * - cp_mismatch: worst spur, worst offset over 30 seeds
     - −84.9 dBc, 7.46 ps
     - −69.7 dBc, 7.91 ps
     - −79.6 dBc, 7.79 ps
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
     - 199
     - 189
     - 151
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
benches print it (child CPU time of their ngspice runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - vco
     - 628
     - 627
     - 760
   * - loop (whole loop at every corner)
     - 1330
     - 1394
     - 1139
   * - model
     - 982
     - 768
     - 821
   * - cp_mismatch
     - 119
     - 135
     - 141
   * - fault model_filter_c2 (model bench at tt)
     - 860
     -
     -

These come to 9704 core-seconds, 162 core-minutes. CI itself prints the
CPU time of every process it started and waited for (bash's ``times``):
11524 s, 192.1 core-minutes, for the whole of CI. That holds the sign-off
with its three faults, the deck benches and the logic bench, and also the
set-up, the build and the tests, so the sign-off is within its budget of
200 core-minutes, with 30 core-minutes for everything else. The longest
bench run was the loop at ss, 1394 s of core time and 1420 s of wall time,
within the 30 minutes a bench and corner. The previous run (commit
3024f9f), with the vco bench's second worker and 3 ps steps, took about
221 core-minutes; its vco bench took 1184 to 1463 s a corner. Outside CI,
``make divider-chain`` took 320 to 340 core-seconds a corner.

CI
--

One ``bash .ci/run`` on a fresh clone of commit e3eb46c in the project's
parent folder, with an empty HOME, on the 8 cores of this machine, took
2940 s (49 minutes) from build to verdict: the build and the tests about
3 minutes, the spec check 1888 s and the faults 864 s. Its CPU time was
11524 s (192.1 core-minutes). Its last line was ``SIGNOFF OPEN``: 78 of the
97 rows were met, every failure stands on the pending list, and the three
planted faults were caught. On a 2-core machine the same 192 core-minutes
would take about 96 minutes, if the load raised the cost of a core-second
no more than it did here.
