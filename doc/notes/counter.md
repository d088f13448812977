# Feedback counter

The counter divides the CMOS clock from the divide-by-2 (2.0 to 3.1 GHz in lock, up to 4.3 GHz during the band search at ff) by M = 8 to 12 and sends one short pulse per M clocks to the fb input of the PFD. It is built as a pulse-swallow divider in true single-phase clock (TSPC) logic, so every flop is clocked by `clk` or by a slower internal signal and no complementary clock is needed. It has 69 transistors and every net carries its own 0.15 fF wire load.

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

The counter bits change one to three flop delays after the `pa` edge, and `mode_b` then has about two clocks to settle before the prescaler samples it in state 00. At 4.3 GHz that is more than 400 ps against a settling time of a few tens of ps.

## Output timing

A retime flop clocked by `clk` samples `nand(c1, c0)` and drives `out` through one inverter. `out` rises on the first clock edge after the counter reaches state 11 and stays high for one prescaler cycle (two or three clocks), so the pulse is 460 ps or more even at 4.3 GHz. The rising edge of `out` goes through the clocked pull-down of the flop's last stage and the output inverter only, which keeps the delay from `clk` short and independent of M. The ripple counter passes through state 11 for one flop delay on its way from 10 to 01. That glitch falls early in the clock-high phase, when the first stage of the retime flop can only discharge, so it never reaches `out`.

## Start-up

Every state of the prescaler, except 10, lies on its cycle, and 10 moves to 00 on the next clock. The ripple counter uses all four of its states. There is therefore no lock-up state and no reset pin. The testbench starts every run with all nodes at 0 V and the supply ramping in 100 ps. The first output period can hold a runt pulse, so the ratio is measured from the first edge after one output period.

## Dynamic nodes

The TSPC stages hold their state on node capacitance while their clock is low. The longest hold is `c1`, which floats while `c0` is low, that is for up to six clocks. The slow case of the testbench (1.25 GHz) makes that hold 4.8 ns, and ss at 125 °C has the highest leakage. If the clock stops, the state is lost. That does not matter, because the counter starts again from any state.

## Results

Command: `python3 -m rungyro.bench benches/counter_tb.sp --corner <corner>`. The clock comes from a 20 ps-edge source behind 200 Ω with 1 fF of wire, and `out` is loaded with 1 fF of PFD input plus 1 fF of wire. The ratio is the number of clock periods between the first and the fourth measured edge of `out`, divided by three, and the spread is the largest minus the smallest of those three periods, in clocks. Power is the counter's own supply current times vdd and leaves out the power of the clock driver. The top clock is 4.0 GHz at tt, 3.5 GHz at ss and 4.3 GHz at ff.

| Corner | Clock (GHz) | M | Ratio | Width (ps) | clk to out (ps) | Power (µW) |
|---|---|---|---|---|---|---|
| tt | 2.5 | 8 | 8 | 819 | 17.8 | 4.9 |
| tt | 2.5 | 12 | 12 | 1219 | 17.8 | 4.4 |
| tt | 4.0 | 8 | 8 | 519 | 17.8 | 7.8 |
| tt | 4.0 | 10 | 10 | 769 | 17.8 | 7.3 |
| tt | 4.0 | 12 | 12 | 769 | 17.8 | 6.9 |
| ss | 2.5 | 8 | 8 | 826 | 23.4 | 4.5 |
| ss | 2.5 | 12 | 12 | 1226 | 23.4 | 4.0 |
| ss | 3.5 | 8 | 8 | 597 | 23.5 | 6.2 |
| ss | 3.5 | 10 | 10 | 883 | 23.5 | 5.8 |
| ss | 3.5 | 12 | 12 | 883 | 23.5 | 5.5 |
| ff | 2.5 | 8 | 8 | 814 | 13.7 | 5.7 |
| ff | 2.5 | 12 | 12 | 1214 | 13.7 | 5.0 |
| ff | 4.3 | 8 | 8 | 479 | 13.7 | 9.7 |
| ff | 4.3 | 10 | 10 | 712 | 13.7 | 9.0 |
| ff | 4.3 | 12 | 12 | 712 | 13.7 | 8.5 |

The slow case, M = 12 at 1.25 GHz, divides by 12 at every corner, with a width of 2419, 2427 and 2415 ps and a delay of 17.7, 23.3 and 13.6 ps at tt, ss and ff.

The spread was below 1e-4 clocks in every case. With every wire load doubled (`--wire-scale 2`) at tt, every case still divides correctly, the delay grows to 23.8 ps and the power to 12 µW at 4 GHz. The power is far below the 0.3 mW budget, because the counter has few and small devices, and only the prescaler and the retime flop run at the full clock.

## Design notes

- The DC operating point did not converge with `m2` high, because several TSPC nodes have no DC path in some states. The testbench now starts from zero with `uic` and a ramped supply, which is also the power-up case the counter must survive.
- At ss the first version of the testbench measured the ratio from the second edge of `out` and read 11.33 for M = 12. The extra edge was a runt pulse while the counter started up, not a fault in the divider. The testbench now skips one output period before it measures.
