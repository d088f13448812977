# Calibration logic

The logic calibrates the loop from reset and watches its lock. It runs on ref_clk (250 MHz) with an asynchronous active-low reset, counts fb_clk against the reference, and sets the band, the loss trim, the counter ratio and the pump current of the analog blocks. It is synthesisable SystemVerilog in rtl/, one module a file, with the file list in rtl/rungyro_logic.f. The registers are described in doc/registers.rst.

| Module | Job |
|---|---|
| rungyro_logic | top level: reset synchroniser, `wide` synchroniser, Icp table lookup |
| sequencer | the calibration steps, their watchdogs, en, hold, fast and the status |
| band_search | coarse SAR at q = 31 (step 2) and fine band choice at the trimmed q (step 4) |
| loss_trim | loss trim (step 3), re-trim after a band move (step 5), override codes |
| probe | the shared frequency probe: optional restart, 12-cycle wait, edge count |
| lock_detect | lock and loss of lock from 32-cycle counts and `wide` |
| fb_counter | fb_clk edge count, Gray-coded into ref_clk through two flops |
| regs | register port, RATIO check, Icp table |
| sync2 | two-flop synchroniser |
| rungyro_cosim | d_cosim wrapper with one input and one output vector (rtl/rungyro_cosim.v) |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | in | 250 MHz reference |
| rst_n | in | asynchronous reset, active low; released on ref_clk two edges later |
| fb_clk | in | counter output, asynchronous to ref_clk |
| wide | in | from the PFD: high when the last UP or DN pulse exceeded Tref/16, held until the next pulse |
| addr[3:0], wdata[7:0], wr | in | register port, sampled on ref_clk |
| rdata[7:0] | out | register read data, combinational from addr |
| band[3:0], trim[4:0] | out | band code and loss trim q |
| m[3:0] | out | counter ratio M = 8 to 12 (N = 2M) |
| icode[3:0] | out | Icp table entry of the band in use |
| hold | out | CP outputs shorted, loop open |
| en | out | VCO enable; low for one cycle on each restart |
| pd | out | power-down of the analog blocks |
| fast | out | bias filter bypass |
| lock, cal_done, cal_fail | out | status, as in STATUS |

Every output to the analog blocks comes straight from a flop, so none of them glitches.

## Counting fb_clk

A 4-bit counter on fb_clk is converted to Gray code in the fb_clk domain and sampled by two flops on ref_clk, so each sample is a count that really occurred even when a bit is caught changing. The difference of two successive samples is the number of fb_clk edges in that reference cycle, which the probe and the lock detector add up. Four bits allow 15 edges a cycle, far above the 2.4 that band 15 at q = 31 could give.

The counter steps on the falling edge of fb_clk. In lock the rising edge of fb_clk sits on the rising edge of ref_clk, and a count that changed there would land in one window or the next at random. The falling edge comes one prescaler cycle later (at least 460 ps, from the counter's notes), well clear of the sampling edge. The fb_clk flops take rst_n directly: en is low while rst_n is, so fb_clk is quiet when the reset is released.

## Probes

Every count goes through the probe. It changes its code on the same edge as it starts, may first restart the VCO (en low for one cycle), waits 12 cycles and then counts for the probe's length. Through the synchroniser, the window of fb_clk edges it counts opens 10 cycles after en rises (40 ns) and closes one cycle before it reports. With the 30 ns start-up the VCO must meet and the dividers filling within a few ns, that leaves about 9 ns. A scratch run of the testbench with the model's start-up at 38 ns passed, and one at 41 ns failed its start-up check. A probe reports in its last counting cycle, so the next probe starts on that edge and probes follow each other without a gap.

| Use | Length | Test |
|---|---|---|
| VCO toggles, stop test of the trim | 8 | running at 4 edges or more |
| coarse SAR | 16 | keep the bit from 8 to 15 edges; below 8 the dividers are taken to drop edges and the bit is cleared |
| fine band choice | 64 | target 64 |
| lock | 32 | target 32, no wait |

Note that the stop test and the over-range rule both read a VCO running below half the target frequency as stopped or too fast. The band plan keeps band 8 at q = 31 above half of every target, which step 1 relies on.

## The sequence

| Step | What happens | Budget | Watchdog | Measured in the testbench |
|---|---|---|---|---|
| 1 | hold on, fast on, band 8 (or BAND_OVR) at q = 31; 25 cycles for the bias, then en with a restart and a stop test | 50 | 63 | 47 to 49 |
| 2 | coarse SAR at q = 31, 4 probes of 16 | 112 | 141 | 114 |
| 3 | trim from a restart at 31, down by 4 until it stops, back up 4 with a restart, down by 1 until it stops; q = q_stop + TRIM_MARGIN with a restart | 250 | 313 | 217 to 237 |
| 4 | 64-cycle count at the coarse band gives the move; the final band and its nearer neighbour are counted for 64 cycles each | 225 | 282 | 80 to 232 |
| 5 | after a band move: up to q + 4, down by 1 until it stops, q = q_stop + TRIM_MARGIN with a restart | (margin + 5)·20 + 12 | that + 25 % (215 at margin 3, 315 at 7) | 175 to 215 at margin 3, 275 at 7 |
| 6 | hold off, fast off; wait for `wide` low 16 cycles in a row | 125 | 157 | 17 to 25 |
| 7 | two 32-cycle windows of exactly 32 edges with `wide` low | 65 | 82 | 65 |

Budgets and watchdogs are in reference cycles (4 ns); a watchdog is the budget plus 25 %, rounded up. The measured figures are from `python3 benches/logic_bench.py` (the `case` lines list the cycles of each step).

The coarse search keeps the largest band whose count is below the target, so it ends just below the target at q = 31. Lowering q raises f, so the fine choice runs at the trimmed q. From the 64-cycle count c at the coarse band it moves by k bands, with thresholds at 64/1.064^(k+1/2): +1 for c from 59 to 62, +2 from 55 to 58, +3 up to 54, and the same downwards from 67, 71 and 75. A count below 32 is taken as over range and moves down one band. It then counts the band it reached and its neighbour on the side of the target, and keeps the count nearer 64. A tie goes to the lower band. If the count kept is more than 4 off 64 (6.25 %), no band reaches the target. Otherwise the band is at most 3.2 % plus one count (1.6 %) from the target, which leaves at least 2 % of the ±7 % fine range for drift.

The trim takes q_stop as the first code at which fewer than 4 edges come in 8 cycles, and sets q = q_stop + TRIM_MARGIN, at most 31. If the tank still runs at q = 0, q_stop is taken as −1. When the fine choice moves the band, step 5 trims again from q + 4 at the new band. The tank runs at q there, so going up needs no restart.

Note that the fine choice counts every band at the trim of the coarse band. When q_stop differs between bands, the band chosen then runs off the count it gave, after its own re-trim, by the q_stop step times the slope of f with q. At the slope the vco bench shows at tt (about 0.3 % a code) that is small. The testbench's check accepts the band that is best in either view.

## Lock and loss of lock

Lock needs two 32-cycle windows in a row with exactly 32 edges and `wide` low throughout. It is lost on a window whose count is off by 2 or more, or when `wide` is high in 4 reference cycles in a row. The count alone cannot see a loop held a little off frequency: a 32-cycle window misses by 2 only above 6 % error. At 1 % error with the control at its end, the phase error grows by 40 ps a cycle, so once past Tref/16 (250 ps) `wide` stays high for some 90 cycles until the phase wraps. Four cycles in a row catch that within 16 ns. A single long pulse does not drop lock, and the loop, whose phase error decays with a time constant near 14 ns at an 11 MHz bandwidth, pulls back a phase hit of roughly three times Tref/16 before the fourth cycle. In the testbench lock dropped 10 cycles after a 1 % error was applied.

A loss of lock sets cause 3 in STATUS. With CTRL.auto-relock set (the reset value) it starts a new calibration; without it the logic keeps watching, and lock returns after two good windows if the loop recovers by itself.

## Failures

A failure raises cal_fail, leaves the band and trim where they are with hold on and the VCO running, and names its cause in STATUS (doc/registers.rst): the VCO does not toggle, no band reaches the target, or a step's watchdog expired.

## d_cosim

vlnggen reorders ports, so rungyro_cosim packs every input into one vector and every output into another. In the d_cosim instance, the first node of each bracketed list is the most significant bit.

| din bit | Signal |
|---|---|
| 16 | ref_clk |
| 15 | rst_n |
| 14 | fb_clk |
| 13 | wide |
| 12 | wr |
| 11:8 | addr[3:0] |
| 7:0 | wdata[7:0] |

| dout bit | Signal |
|---|---|
| 31:28 | band[3:0] |
| 27:23 | trim[4:0] |
| 22:19 | m[3:0] |
| 18:15 | icode[3:0] |
| 14 | hold |
| 13 | en |
| 12 | pd |
| 11 | fast |
| 10 | lock |
| 9 | cal_done |
| 8 | cal_fail |
| 7:0 | rdata[7:0] |

`make logic-cosim` builds build/cosim/rungyro_cosim.so (about 15 s):

```
cd build/cosim && ngspice -- /usr/local/share/ngspice/scripts/vlnggen -sv --top-module rungyro_cosim ../../rtl/rungyro_cosim.v <the files of rtl/rungyro_logic.f>
```

An instance then reads, with the register port held low:

```
.model logic d_cosim simulation="./rungyro_cosim"
adut [ref_clk rst_n fb_clk wide low low low low low low low low low low low low low]
+ [b3 b2 b1 b0 q4 q3 q2 q1 q0 m3 m2 m1 m0 i3 i2 i1 i0 hold en pd fast lock done fail
+ r7 r6 r5 r4 r3 r2 r1 r0] logic
```

Because the falling edge of fb_clk is counted, the model's counter must give a pulse of a few hundred ps or more, as the TSPC counter does, and `wide` must come from the model's PFD. d_cosim delays its outputs by 1 ns unless the model sets `delay`, and Verilator is two-state, so an unknown input is ignored. The logic reacts only to ref_clk and fb_clk edges and to rst_n, so the digital sources of the deck need explicit, short delays, as every XSPICE part does. tb/cosim_check.cir is the smallest deck that uses it: ref_clk and fb_clk from d_osc at 250 MHz, reset released at 20 ns. With fb_clk steady at the target every probe reads exactly the target, so the band must start at 8 (which checks dout[31]) and the calibration end at band 0 and q = 2 (no stop found, so q_stop = −1, plus 3) and lock. It does, locking at 2.263 µs, with en rising at 135 ns. The logic bench builds the library and runs this deck each time.

## Testbench

tb/logic_tb.sv closes the loop around tb/analog_model.sv, an SV model of the analog blocks, in Verilator. The model has geometric bands (6.4 % apart) with a settable offset, f falling linearly with q above q_stop (0.3 % a code by default, as the vco bench shows at tt), decay below q_stop within 20 ns, a 30 ns start after en rises, dividers that pass one edge in four above a settable frequency, a ±7 % fine range driven by a first-order loop from the phase error, and `wide` from that phase error. Between reference edges the frequency is constant, so the model places the fb_clk edges exactly. Its phase detector uses the wrapped phase, so it has no frequency detector; within the ±7 % range a first-order loop needs none.

Two monitors run through every case. One checks that every probe counts a tank that has been steady (running or stopped) since its window opened, which is the restart rule of the design review (DR-10). The other counts the fb_clk edges of each probe's window itself and compares them with the probe's count.

| Case | What is checked |
|---|---|
| reset values | every register reads its reset value |
| ratio 8 to 12 | lock; band within 5 % of the target and no more than 2 counts worse than the best; q = q_stop + 3; icode, STATUS, BAND, TRIM; lock within 5 µs |
| re-trim, margin 7, ratio 8 to 12 | a band move with q_stop one code lower in the new band, (7 + 6) probes; step 5 within its watchdog; same checks as above |
| re-trim, margin 3 | q_stop one and two codes lower: 195 and 215 cycles against 215 |
| cal_fail | bands too slow and too fast (cause 2, left at band 15 and 0), no oscillation at q = 31 (cause 1 in step 1), `wide` stuck high (acquisition watchdog, cause 14) |
| ties | target midway between bands 8 and 9; bands at 0.988 and 1.051 of the target (band 8 must win); at 0.951 and 1.012 (band 9 must win) |
| restart | recal during the trim and while locked |
| over-range | bands 10 % fast and dividers dropping edges above 6.4 GHz at N = 24, so that band 12 at q = 31 reads over range |
| loss of lock | 1 % off with the control at its end (by `wide`), without and with auto-relock; 10 % off with `wide` never high (by count) |
| refused ratio | RATIO 13, 14, 15 and 7 refused and flagged, 11 accepted |
| overrides | band, trim and both |
| Icp table | icode is the table entry of the band |
| power-down | pd, en, hold and fast; registers kept; calibration after pd falls |

tb/reset_tb.sv runs in Icarus (four-state), holds rst_n low from power-up with fb_clk and `wide` unknown, then releases it, and counts every output bit that is X or Z at any address, in reset and after.

`python3 benches/logic_bench.py` builds and runs both and the d_cosim deck, in about 50 s on one core (the Verilator build takes most of it). It prints failures and unknown_outputs, and exits 2 when it can't measure them. `make logic` runs it with --strict, which also exits 1 on a failed check.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| lock time at N = 16, 18, 20, 22, 24 (margin 3, default model) | 3.198, 2.490, 2.198, 2.502, 2.202 µs |
| lock time in the re-trim cases at margin 7 | 3.970 to 3.998 µs |
| lock lost after a 1 % error | 10 cycles |

Lock times run from reset release, with RATIO written in the first cycles after it; they are the testbench model's, not the loop's.

## Planted fault

tests/faults/logic_retrim_watchdog.patch makes the step 5 watchdog the figure for the reset margin of 3 (215 cycles) instead of following TRIM_MARGIN. The re-trim cases at margin 7 take 275 cycles, so all five end in cal_fail and the bench reports 25 failures (run by `signoff sim signoff/rungyro.toml logic` in a patched copy).

## Synthesis

`make logic-synth` reads the sources with read_slang in Yosys, synthesises rungyro_logic and fails on any latch. It gives 1820 generic cells, 255 of them flops, and no latch. The OpenROAD flow is not built yet.

## Open points

- At the reset margin, a re-trim whose new band has q_stop two codes lower (which a two-band move allows) takes 215 cycles, exactly its watchdog, and one more code would take 235 cycles and fail. The 25 % on the step's budget covers two codes at margin 3 with nothing to spare.
- The PFD has no `wide` output yet; the model's PFD must give one for lock detection to see a small frequency error.
- The VCO notes report that a short en pulse can leave the core latched. The restart here holds en low for one reference cycle (4 ns).
- Step 4 measures every band at the coarse band's trim, as above.

## Design notes

| Problem | Cause | Fix |
|---|---|---|
| Writes right after reset release were lost in the testbench, and every ratio locked at N = 20 | the registers leave reset two edges after rst_n, on the synchronised reset | the testbench waits two edges; the register notes say so; each ratio case checks m |
| Probes took 22 cycles instead of 20 (a margin-7 re-trim took 304 cycles against 315), which by the arithmetic puts a two-code re-trim at margin 3 over its watchdog | done was registered, and each block spent a cycle issuing the next probe | done and the count are given in the probe's last cycle and the next probe starts on that edge |
| The first over-range case (dividers failing above 6.2 GHz at N = 24) trimmed to q = 21 instead of 15 | dividers failing at the coarse band near q_stop read as a stopped tank, so the trim stopped high (the safe side) | the case now keeps to the divider rule of the design (dividers work up to the top of every band the trim and fine choice visit); over range in step 4, which moved down 3 bands, now moves down one |
| Calibration with all bands 40 % slow failed with cause 1 in the trim instead of cause 2 | a tank below half the target reads as stopped | noted above; the case uses bands 30 % slow |
| Lock never came in the model with zero phase error | the model dropped an fb_clk edge that fell exactly on the end of a reference cycle | edges on the end of an interval belong to it |
| Icarus left band[0] unknown after reset | Icarus 13 read a package constant inside a port expression (`.initial_band(sel ? a : K)`) as z; a four-line scratch case shows it | the expression moved to a wire in rungyro_logic |
