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

RESULTS_TABLE

Block figures
-------------

BLOCK_TABLE

Simulation cost
---------------

COST_TEXT

CI
--

CI_TEXT
