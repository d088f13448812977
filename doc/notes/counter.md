# Feedback counter

The counter divides the CMOS clock from the divide-by-2 (2.0 to 3.1 GHz in lock, up to half the VCO's top, about 5 GHz, during the band search) by M = 8 to 12 and sends one short pulse per M clocks to the fb input of the PFD. It is built as a pulse-swallow divider in true single-phase clock (TSPC) logic, so every flop is clocked by `clk` or by a slower internal signal and no complementary clock is needed. It has 69 transistors and every net carries its own 0.15 fF wire load.

## How it divides

A 2/3 prescaler made of two TSPC flops runs at the full clock. Flop a computes `pa <= nor(pa, swallow)` and flop b computes `pb <= not pa`. With `swallow` low the pair toggles between the states 00 and 11 and divides by 2. With `swallow` high, state 00 moves to 01 instead of 11, so the cycle takes three clocks. The swallow gate is `mode and not pb`, and it only matters while the prescaler is in state 00.

A 2-bit ripple counter (`c0` clocked by `pa`, `c1` clocked by `c0`) counts prescaler cycles, so one output period is exactly four prescaler cycles. The mode gate decides in which of the four cycles the prescaler divides by 3:

| Code | m2 m1 m0 | Cycles by 3 | Counter states that swallow (c1 c0) | M |
|---|---|---|---|---|
| 8 | 0 0 0 | 0 | none | 8 |
| 9 | 0 0 1 | 1 | 01 | 9 |
| 10 | 0 1 0 | 2 | 11, 10 | 10 |
| 11 | 0 1 1 | 3 | 11, 10, 01 | 11 |
| 12 | 1 0 0 | 4 | all | 12 |

So M = 8 + 4·m2 + 2·m1 + m0 for the codes 8 to 12, and m3 is not used (it is 1 in every legal code). A code with m2 high divides by 12 whatever m1 and m0 are.

The counter bits change one to three flop delays after the `pa` edge, and `mode_b` then has about two clocks to settle before the prescaler samples it in state 00. At 5 GHz that is 400 ps against a settling time of a few tens of ps.

## Output timing

A retime flop clocked by `clk` samples `nand(c1, c0)` and drives `out` through one inverter. `out` rises on the first clock edge after the counter reaches state 11 and stays high for one prescaler cycle (two or three clocks), so the pulse is 400 ps or more even at 5 GHz. The rising edge of `out` goes through the clocked pull-down of the flop's last stage and the output inverter only, which keeps the delay from `clk` short and independent of M. The ripple counter passes through state 11 for one flop delay on its way from 10 to 01. That glitch falls early in the clock-high phase, when the first stage of the retime flop can only discharge, so it never reaches `out`.

## Start-up

Every state of the prescaler, except 10, lies on its cycle, and 10 moves to 00 on the next clock. The ripple counter uses all four of its states. There is therefore no lock-up state and no reset pin. The testbench starts every run with all nodes at 0 V and the supply ramping in 100 ps. The first output period can hold a runt pulse, so the ratio is measured from the first edge after one output period.

## Dynamic nodes

The TSPC stages hold their state on node capacitance while their clock is low. The longest hold is `c1`, which floats while `c0` is low, that is for up to six clocks. The slow case of the testbench (1.25 GHz) makes that hold 4.8 ns, and ss at 125 °C has the highest leakage. If the clock stops, the state is lost. That does not matter, because the counter starts again from any state.

## Results

Command: `signoff sim signoff/rungyro.toml counter --corner C`, with `--at temp=-40` for ss at −40 °C and `--at temp=125 --at vdd=0.665` for ff at 125 °C and 0.665 V. The clock comes from a 20 ps-edge source behind 200 Ω with 1 fF of wire, and `out` is loaded with 1 fF of PFD input plus 1 fF of wire. The ratio is the number of clock periods between the first and the fourth measured edge of `out`, divided by three, and the spread is the largest minus the smallest of those three periods, in clocks. Power is the counter's own supply current times vdd and leaves out the power of the clock driver. The top clock is the highest test clock (6, 7 and 8 GHz, M = 8 and 12) below which both ratios divide; the bench stops at 8 GHz.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| top clock (GHz, limit ≥ 5.5) | 8 | 8 | 8 | 8 | 8 |
| lock cases that miss (M = 8, 12 at 2.5 GHz, M = 12 at 1.25 GHz) | 0 | 0 | 0 | 0 | 0 |
| shortest pulse (ps, limit ≥ 100; M = 8 at 8 GHz) | 260 | 265 | 257 | 262 | 260 |
| pulse at 2.5 GHz, M = 8 (ps) | 810 | 815 | 808 | 813 | 810 |
| clk to out at 2.5 GHz (ps) | 17.7 | 23.4 | 13.7 | 21.2 | 16.4 |
| power at 2.5 GHz, M = 8 (µW, limit 300 at tt) | 4.2 | 3.8 | 4.9 | 3.4 | 4.4 |
| power at 8 GHz, M = 8 (µW) | 13.2 | 11.9 | 15.3 | 10.9 | 13.5 |
| wall time of the bench (s) | 89 | 63 | 59 | 53 | 50 |

Every case divided with a spread below 1e-4 clocks, and the slow case (M = 12 at 1.25 GHz, c1 holding its charge for 4.8 ns) divided by 12 at every corner. The power is far below the budget, because the counter has few and small devices, and only the prescaler and the retime flop run at the full clock. The wall time moves with the load of the machine (tt ran beside other jobs).

The lock cases run with 4 ps steps (100 a cycle at 2.5 GHz); at 8 ps the first edge of the 1.25 GHz case stopped on a time step too small at the clock node.

In the loop the counter is clocked by cml2cmos_fb, whose output has 48 to 52 % duty at 5 GHz at every corner (see the cml2cmos notes), so the 50 % clock of this bench is the right case.

## Design notes

- The DC operating point did not converge with `m2` high, because several TSPC nodes have no DC path in some states. The testbench now starts from zero with `uic` and a ramped supply, which is also the power-up case the counter must survive.
- At ss the first version of the testbench measured the ratio from the second edge of `out` and read 11.33 for M = 12. The extra edge was a runt pulse while the counter started up, not a fault in the divider. The testbench now skips one output period before it measures.
