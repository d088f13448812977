# Calibration logic

The logic calibrates the loop from reset and watches its lock. It runs on ref_clk (250 MHz) with an asynchronous active-low reset, counts fb_clk against the reference, and sets the band, the loss trim, the counter ratio and the pump current of the analog blocks. It is synthesisable SystemVerilog in rtl/, one module a file, with the file list in rtl/rungyro_logic.f. The registers are described in doc/registers.rst.

| Module | Job |
|---|---|
| rungyro_logic | top level: reset synchroniser, `wide` synchroniser, Icp table lookup |
| sequencer | the calibration steps, their watchdogs, en, hold, fast and the status |
| band_search | coarse SAR at q = 31 (step 2) and fine band choice at the trimmed q (step 4), each band counted at its own trim |
| loss_trim | loss trim (step 3), re-trim after a band move (step 5), the neighbour's trim in step 4, override codes |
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
| VCO toggles, stop test of the trim and of the neighbour's trim | 8 | running at 4 edges or more |
| coarse SAR | 16 | keep the bit from 8 to 15 edges; below 8 the dividers are taken to drop edges and the bit is cleared |
| fine band choice | 64 | target 64 |
| lock | 32 | target 32, no wait |

Note that the stop test and the over-range rule both read a VCO running below half the target frequency as stopped or too fast. Step 1 relies on band 8 at q = 31 staying above half of every target (3.0 GHz). The vco bench of the second VCO cut gives 3.96, 3.95 and 5.01 GHz there at tt, ss and ff. A VCO so slow that band 8 at q = 31 falls below 3.0 GHz at N = 24 therefore fails with cause 1 in step 1 rather than cause 2.

## The sequence

| Step | What happens | Budget | Watchdog | Measured in the testbench |
|---|---|---|---|---|
| 1 | hold on, fast on, band 8 (or BAND_OVR) at q = 31; 25 cycles for the bias, then en with a restart and a stop test | 50 | 63 | 46 to 49 |
| 2 | coarse SAR at q = 31, 4 probes of 16 | 112 | 141 | 114 |
| 3 | trim from a restart at 31, down by 4 until it stops, back up 4 with a restart, down by 1 until it stops; q = q_stop + TRIM_MARGIN with a restart | 250 | 313 | 157 to 217 |
| 4 | 64-cycle count at the coarse band gives the move; a band that moved goes to step 5 and comes back. The band at its own trim is counted, the neighbour's q_stop found by one or two stop tests, and the neighbour counted at its own trim after a restart | 211 each visit | 264 each visit | 78 for a move, 198 for the comparison (191 with one stop test and the restart back), 80 with no neighbour |
| 5 | after a band move: to the old band's q_stop + 5, down by 1 until it stops; a tank stopped at that first code is restarted at q + 4 and searched down by 1; q = q_stop + TRIM_MARGIN with a restart; then step 4 again | the longer of 10 and (margin + 1) probes of 20, plus 14 | that + 25 % (293 at margin 10, 418 at 15) | 135 to 155 at margin 10 (195 with q_stop three codes lower), 155 at 15, 336 at 15 with q_stop five codes higher |
| 6 | hold off, fast off; wait for `wide` low 16 cycles in a row | 125 | 298 for steps 6 and 7 together, from hold falling | 17 to 39 |
| 7 | two 32-cycle windows of exactly 32 edges with `wide` low; a window that fails goes back to step 6 | 65, and 48 for one failed window | (with step 6) | 65 |

Budgets and watchdogs are in reference cycles (4 ns); a watchdog is the budget plus 25 %, rounded up. The step timer has 10 bits, of which the longest watchdog (418 cycles, the re-trim at margin 15) needs 9. Step 4's timer restarts on each visit. Its budget is the longest visit by the probe arithmetic: two 64-cycle counts after a 12-cycle wait (152), two stop tests (40), the restart before the neighbour's count and the one back to the own band (2 cycles), and 5 cycles of hand-over between the blocks. The restart back is needed only when the neighbour did not toggle at its own trim. With a trim override the neighbour is counted at the same code without a restart, so both visits are shorter. The measured figures are from `signoff sim signoff/rungyro.toml logic` (the `case` lines of the testbench log list the cycles of each step, summed over visits, and of each visit to step 4).

Steps 6 and 7 share one timer, started when hold falls, because a lock window that fails sends the loop back to step 6. Their budget is the acquisition (125), one failed window with the new quiet run after it (32 + 16) and the two windows that lock (65), 238 cycles, and the watchdog is 298 (1.19 µs). A loop that keeps failing its windows therefore ends in cal_fail with cause 14 or 15, whichever step it is in when the watchdog expires.

A re-trim starts RETRIM_ABOVE (5) codes above the old band's q_stop and steps down by 1, so it takes 6 − d probes when the new band's q_stop lies d codes above the old one's: 6 when they are equal and 10 when it is 4 codes lower, as far as the VCO's rule of one code between adjacent bands allows over a move of 4 bands. The vco bench of the second cut shows at most 2 codes between bands 4 apart at tt and ss, and none at ff. The first code lies below q = q_stop + TRIM_MARGIN from a margin of 6 up, so the running tank is stepped down to it, or up with a smaller margin, with no restart. When the new band's q_stop is 5 or more codes higher, against the rule, the tank has stopped at the first code. It is then restarted at q + 4 and searched down by 1, as every re-trim was before, which takes at most margin + 1 probes in all. The budget is the longer of the two, plus two restart cycles and the 12-cycle wait of the final restart, and the watchdog is that plus 25 %: 293 cycles at margin 10, which covers q_stop up to 7 codes lower, and 418 at 15. The hand-over between the sequencer and the trim adds 2 cycles, which the 25 % covers (336 cycles measured at margin 15 with q_stop five codes higher). Against a start at q + 4 = q_stop + 14, this saves 9 probes (0.72 µs) on every band move at the reset margin.

The coarse search keeps the largest band whose count is below the target, so it ends just below the target at q = 31. Lowering q raises f, so the fine choice runs at the trimmed q. In the second VCO cut f rises by 2.6 to 5.4 % of its value at q = 31 for every code below 31 (ss to ff), so at q_stop + 10 a band runs 21 to 32 % above its q = 31 frequency at tt and ff, and the fine choice moves down by 3 or 4 bands. From the 64-cycle count c at the coarse band it moves by k bands, with thresholds at 64·1.064^±(k+1/2): +1 for c from 59 to 62, +2 from 55 to 58, +3 from 52, +4 from 49, +5 from 46, +6 from 43 and +7 from 32, and downwards −1 from 67, −2 from 71, −3 from 75, −4 from 80, −5 from 85, −6 from 91 and −7 from 96. A count below 32 is taken as over range and moves down one band.

The move is only an estimate, because the count was taken at the coarse band's trim. With the second VCO cut f changes by 3 to 4 % of f a code at the trimmed q, so one code of q_stop between two bands moves f by about half a band. We therefore compare bands only at their own trims. A band that moved is re-trimmed first (step 5), and step 4 then runs again: it counts the band at its own trim and, on the side of the target, its neighbour at the neighbour's own trim. The nearer count wins, and a tie goes to the lower band. If the count kept is more than 4 off 64 (6.25 %), no band reaches the target. Otherwise the band is at most 3.2 % plus one count (1.6 %) from the target, which leaves at least 2 % of the ±7 % fine range for drift.

The neighbour's q_stop comes from the own band's, because the VCO keeps q_stop within one code between adjacent bands (the vco bench's row vco_q_stop_step). The trim sets the neighbour at q_stop + 1 and tests it. If it stops there, that is the neighbour's q_stop. If it runs, it is tested at q_stop, and either stops there or is taken to stop one code lower. Should the VCO break the rule, this errs towards a larger margin. Both tests come down from a running tank, so neither needs a restart, but the tank is left stopped, and the neighbour's count starts with a restart at q_stop + TRIM_MARGIN. When the own band wins, its code is put back, with a restart if the neighbour did not toggle. Two stop tests replace a full re-trim of the neighbour, which would take 6 probes or more.

For example, at tt and N = 16 the coarse search ends at band 7 and the count at band 7's trim moves to band 5. Band 5's q_stop (14) is one code below band 7's (15), so after its re-trim it runs 6.0 % above 4.0 GHz. Its count of 67 or 68 puts the neighbour below, band 4 with the same q_stop runs 1.7 % below, and band 4 wins.

The trim takes q_stop as the first code at which fewer than 4 edges come in 8 cycles, and sets q = q_stop + TRIM_MARGIN, at most 31. TRIM_MARGIN resets to 10, the margin at which the VCO is designed to hold 150 mVpp. If the tank still runs at q = 0, q_stop is taken as −1. When the fine choice moves the band, step 5 trims again at the new band from the old band's q_stop + 5. The tank runs at q there, so the first code needs no restart. The trim keeps the own band's q_stop and code for the re-trim's first code, the neighbour's stop tests and the way back.

## Lock and loss of lock

Lock needs two 32-cycle windows in a row with exactly 32 edges and `wide` low throughout. It is lost on a window whose count is off by 2 or more, or when `wide` is high in 4 reference cycles in a row. The count alone cannot see a loop held a little off frequency: a 32-cycle window misses by 2 only above 6 % error. At 1 % error with the control at its end, the phase error grows by 40 ps a cycle, so once past Tref/16 (250 ps) `wide` stays high for some 90 cycles until the phase wraps. Four cycles in a row catch that within 16 ns. A single long pulse does not drop lock, and the loop, whose phase error decays with a time constant near 14 ns at an 11 MHz bandwidth, pulls back a phase hit of roughly three times Tref/16 before the fourth cycle. In the testbench lock dropped 10 cycles after a 1 % error was applied.

Before lock, a window that fails sends the sequencer back to step 6, which again waits for 16 quiet cycles before the next pair of windows. Quiet cycles alone do not prove that the loop has settled. After hold falls, the loop must pull in a phase error of up to a reference period, and the control swings while it does. In the model at ss and N = 20 it rose by 70 to 80 mV and came back within about 100 ns, and `wide` stayed low for 16 cycles while the phase error passed through zero, so step 6 ended during the swing. The first window then saw the error grow past Tref/16 again and failed. With a single pair of windows and the former 82-cycle watchdog of step 7, that ended the calibration (the section on lock in the model below).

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

Because the falling edge of fb_clk is counted, the model's counter must give a pulse of a few hundred ps or more, as the TSPC counter does, and `wide` must come from the model's PFD. d_cosim delays its outputs by 1 ns unless the model sets `delay`, and Verilator is two-state, so an unknown input is ignored. The logic reacts only to ref_clk and fb_clk edges and to rst_n, so the digital sources of the deck need explicit, short delays, as every XSPICE part does. tb/cosim_check.cir is the smallest deck that uses it: ref_clk and fb_clk from d_osc at 250 MHz, reset released at 20 ns. With fb_clk steady at the target every probe reads exactly the target, so the band must start at 8 (which checks dout[31]) and the calibration end at band 0 and q = 9 (no stop found, so q_stop = −1, plus 10) and lock. It does, locking at 2.263 µs, with en rising at 135 ns (the deck's log in the run of `signoff sim signoff/rungyro.toml logic`). The logic bench builds the library and runs this deck each time.

## Testbench

tb/logic_tb.sv closes the loop around tb/analog_model.sv, an SV model of the analog blocks, in Verilator. The model's bands are those of the vco bench of the second VCO cut at tt, ss or ff: for each band the centre at q = 31, the centre at q_stop + 10 and q_stop, typed in from that bench's output (f_q31_bN_ghz, f_centre_bN_ghz, q_stop_bN). f is linear in q between the two codes and beyond, and where q_stop + 10 clamps at 31 (band 15 at ss) the slope of the band below is used. The tt bands are the default. A case can scale every band by an offset and set its own q_stop. The model also has decay below q_stop within 20 ns, a 30 ns start after en rises, dividers that pass one edge in four above a settable frequency, a ±7 % fine range driven by a first-order loop from the phase error, and `wide` from that phase error. Between reference edges the frequency is constant, so the model places the fb_clk edges exactly. Its phase detector uses the wrapped phase, so it has no frequency detector; within the ±7 % range a first-order loop needs none.

| Corner | q_stop over the bands | f at q_stop + 10 over f at q = 31 |
|---|---|---|
| tt | 13 to 16 | 1.21 to 1.32 |
| ss | 15 to 21 | 1.00 to 1.16 |
| ff | 16 | 1.25 to 1.27 |

Two monitors run through every case. One checks that every probe counts a tank that has been steady (running or stopped) since its window opened, which is the restart rule of the design review (DR-10). The other counts the fb_clk edges of each probe's window itself and compares them with the probe's count.

| Case | What is checked |
|---|---|
| reset values | every register reads its reset value |
| ratio 8 to 12, with the tt, ss and ff bands | lock; band within 5 % of the target and within 3.1 % of the best band, each at its own trim; q = q_stop + 10; icode, STATUS, BAND, TRIM; lock within 5 µs |
| re-trim, margin 15, ratio 8 to 12 | a band move with q_stop one code lower in the new band, (15 + 6) probes from q = 31; step 5 within its watchdog; same checks as above |
| re-trim, margin 10 | q_stop one code lower, with lock; three codes lower, where step 5 must end within its watchdog (375 cycles against 390) and leave q = q_stop + 10, and where band 8 then runs 10 % above the count that chose it, so the comparison must move on to band 7 and lock |
| cal_fail | the ss bands 20 % slow at N = 24 and the tt bands 60 % fast at N = 16 (cause 2, left at band 15 and 0), no oscillation at q = 31 (cause 1 in step 1), `wide` stuck high (acquisition watchdog, cause 14, after 299 cycles in step 6) |
| failed lock window | `wide` high for 4 cycles from the 8th cycle of the first lock window, as when the phase error swings back past Tref/16, so that the window fails; the loop must go back to step 6 once and lock, with steps 6 and 7 inside their shared watchdog |
| every lock window fails | the same hit in every window; the calibration must return to step 6 at least twice and end in cal_fail (cause 14 or 15) after exactly 299 cycles in steps 6 and 7 together |
| ties | q_stop 14 in every band; target midway between bands 8 and 9 (7.7 % apart); bands at 0.988 and 1.064 of the target (band 8 must win); at 0.940 and 1.012 (band 9 must win) |
| dead neighbour | as the tie at 0.988, with band 9 dead at every code; band 9 reads 0 edges in the comparison, and the tank must be restarted on the way back to band 8, which locks |
| restart | recal during the trim and while locked |
| over-range | the ss bands 2 % fast with q_stop 26 everywhere and dividers dropping edges above 5.3 GHz at N = 20, so that band 12 at q = 31 reads over range |
| loss of lock | 1 % off with the control at its end (by `wide`), without and with auto-relock; 10 % off with the control at its end and `wide` never high (by count) |
| refused ratio | RATIO 13, 14, 15 and 7 refused and flagged, 11 accepted |
| overrides | band, trim and both |
| Icp table | icode is the table entry of the band |
| power-down | pd, en, hold and fast; registers kept; calibration after pd falls |

The over-range case needs q_stop near 31 because f rises 40 to 66 % from q = 31 down to q_stop + 1. Dividers that drop edges below a band's q = 31 frequency would then also drop them during the trim's descent at the coarse band, which the stop test reads as a stopped tank. Here the trim ends at q = 31 whatever code it reads as the stop.

A case can be listed as a known miss of the band choice. Its failed band checks print as MISS and count in misses, which gates nothing, and every other check of the case still counts in failures. A listed case whose band checks pass counts as a failure, so that the list stays current. No case is listed now. The case of ratio 8 at tt was listed until the fine choice compared bands at their own trims (band 5 was kept, 6.0 % above the target, where band 4 runs 1.7 % below).

tb/reset_tb.sv runs in Icarus (four-state), holds rst_n low from power-up with fb_clk and `wide` unknown, then releases it, and counts every output bit that is X or Z at any address, in reset and after.

`python3 benches/logic_bench.py` builds and runs both and the d_cosim deck, in about 50 s on one core (the Verilator build takes most of it). It prints failures, misses and unknown_outputs, and exits 2 when it can't measure them. `make logic` runs it with --strict, which also exits 1 on a failed check.

The figures below are from `signoff sim signoff/rungyro.toml logic`, with the reset margin of 10.

| Figure | Value |
|---|---|
| failures | 0 |
| misses | 0 |
| unknown_outputs | 0 |
| lock time at N = 16, 18, 20, 22, 24, tt bands | 3.590, 3.362, 3.538, 3.526, 3.514 µs |
| the same, ss bands | 3.370, 3.386, 3.274, 2.578, 2.590 µs |
| the same, ff bands | 3.434, 3.418, 3.466, 3.426, 2.962 µs |
| band error at its own trim, N = 16 to 24, tt | −1.67, +1.51, +3.58, −1.96, −3.43 % |
| the same, ss | −2.28, −2.33, −0.84, −2.98, +0.05 % |
| the same, ff | −1.10, +1.29, −2.36, +2.04, +0.10 % |
| lock time in the re-trim cases at margin 15 | 3.598 to 3.614 µs |
| re-trim at margin 15 with q_stop five codes higher | 336 cycles, against a watchdog of 418 |
| lock time with a failed lock window, tt bands, N = 20 | 3.714 µs (steps 6 and 7: 39 and 98 cycles) |
| lock lost after a 1 % error | 10 cycles |

Lock times run from reset release, with RATIO written in the first cycles after it; they are the testbench model's, not the loop's. The band chosen is the best at its own trim in 14 of the 15 cases. At ss and N = 22 band 11 (−2.98 %) and band 12 (+1.5 %) read 2 and 1 counts off, or tie at one count each, depending on the phase of the count, and the tie goes to the lower band. That is within the count's 1.6 % and leaves 4 % of the fine range. The worst lock at the reset margin, 3.590 µs at tt and N = 16, leaves 1.41 µs of the specification's 5 µs. Of it, steps 3 to 5 (trim, fine choice and re-trim) take 648 of the 897 cycles, and the re-trim 155. The margin no longer lengthens a re-trim that finds its q_stop below the first code, so margin 15 locks in 3.614 µs at most. Before the re-trim started at the old band's q_stop + 5, the same cases took 4.310 µs at the reset margin and 4.734 µs at margin 15. Comparing at own trims added 44 cycles (0.18 µs) to a calibration with a band move against the first version, which counted every band at the coarse band's trim. The case with q_stop five codes higher ends with cause 2 after its re-trim, because the band then runs 16 % below the target at q = 31, and only its re-trim is checked.

## Lock in the model

The model bench runs this logic inside the fitted loop through d_cosim (the model's notes), from reset release at N = 16 to 24. In the sign-off run before the two changes below, with the pump at icode 8, the slow corner failed at N = 20. Calibration took 3.42 µs and chose band 10 at q = 28, which runs near 5.0 GHz at zero control. The band moves of that run were 12, 10, 11 and back to 10, with a re-trim at band 11. After hold fell the control rose to +70 mV and came back to about 0 within 100 ns. Step 6 ended during that swing, the first lock window saw `wide`, and the watchdog of step 7 (82 cycles) left no room for a second pair of windows, so cal_fail came 3.86 µs after reset release with cause 15.

With the pump raised to icode 10 and the logic as it then was, `signoff sim signoff/rungyro.toml model --corner ss` locked every ratio (1.91, 2.64, 3.79, 2.86 and 3.97 µs), so the slow corner no longer failed. One failed window would still have ended the calibration, though, and at tt the worst lock came within 0.51 µs of the limit. Two changes were made, and each was run at every corner with `signoff sim signoff/rungyro.toml model --corner C --out build/signoff/model_C`.

1. A failed lock window sends the loop back to step 6, inside one watchdog for steps 6 and 7 (the section on lock above). The N = 20 case at ss with the pump at icode 8, run from the failed run's fit.json with this logic (`model.lock.lock_run` called outside the bench), locked 3.991 µs after reset release. At icode 10 the three corners gave the figures of the first row below. No window failed in them, so the lock times are those of the logic before the change, and the ss run matched the one above to the last digit.
2. The re-trim starts at the old band's q_stop + 5 instead of q + 4 (the section on the sequence above). Hold now falls 0.25 to 0.72 µs earlier in every run with a band move (0.72 µs in nine of the twelve), and every band and trim stayed as it was. The lock times moved by 0.20 to 0.79 µs, because the acquisition after hold varies by a few tens of ns from run to run.

| Logic | Corner | lock_us, worst of N = 16 to 24 | lock by ratio, N = 16, 18, 20, 22, 24 (µs) | bands locked | trims |
|---|---|---|---|---|---|
| 1 | tt | 4.49 (N = 16) | 4.49, 4.39, 3.78, 4.28, 3.71 | 4, 6, 8, 9, 11 | 24, 25, 25, 25, 26 |
| 1 | ss | 3.97 (N = 24) | 1.91, 2.64, 3.79, 2.86, 3.97 | 7, 8, 10, 12, 14 | 29, 27, 28, 29, 31 |
| 1 | ff | 4.32 (N = 20) | 4.31, 3.77, 4.32, 4.31, 3.69 | 1, 3, 4, 6, 7 | 26 in each |
| 1 and 2 | tt | 3.80 (N = 16) | 3.80, 3.73, 3.14, 3.62, 3.02 | 4, 6, 8, 9, 11 | 24, 25, 25, 25, 26 |
| 1 and 2 | ss | 3.51 (N = 24) | 1.91, 2.64, 3.39, 2.86, 3.51 | 7, 8, 10, 12, 14 | 29, 27, 28, 29, 31 |
| 1 and 2 | ff | 3.59 (N = 22) | 3.53, 3.57, 3.53, 3.59, 3.08 | 1, 3, 4, 6, 7 | 26 in each |

A second try in step 7 takes at least 128 cycles (0.51 µs) from hold falling. Where a run took that long, it was repeated outside the bench with BAND in place of STATUS on the read port, so that the step could be read (tt at N = 16 and ss at N = 22 with the first change, tt at N = 16 and 18 and ss at N = 20 and 24 with both). The repeats locked within one reference cycle of the bench's runs, and each passed step 7 at its first pair of windows. With both changes, from hold falling step 6 took 0.28 to 0.32 µs in those runs and step 7 its 65 cycles, and the re-trims took 0.46 to 0.62 µs against 0.94 to 1.34 µs before.

The loop of the slow corner is slowest with the filter at R × 0.85 and C × 1.15 (5.24 MHz, the least bandwidth of the loop analysis), and the least margin is at ff with R and C × 1.15 (48.2°). With the first change, the five ss runs repeated from the same fit with the slowest filter locked at 1.93, 2.62, 3.93, 2.85 and 3.97 µs, with step 6 taking 0.14 to 0.36 µs, and the five ff runs with the least-margin filter locked at 4.32, 3.73, 4.36, 4.33 and 3.69 µs, with step 6 taking 0.09 to 0.29 µs. No window failed in either set. These were not repeated with the second change, which does not touch acquisition.

The worst lock, 3.80 µs at tt and N = 16, leaves 1.20 µs of the specification's 5 µs. A failed window adds a new quiet run and one more pair of windows, about 0.2 to 0.4 µs, and the shared watchdog allows up to 1.19 µs from hold falling.

After these runs the loop analysis took the pump's gain at ±5 ps of phase error from the model's pulse run, 1.27 to 1.39 times the settled Icp, and the reset code went back to icode 8 (the model's notes, section "Results"). With the final logic, `signoff sim signoff/rungyro.toml model --corner C` on commit 3024f9f locked every ratio by 3.85 µs at tt (N = 16), 3.59 µs at ss (N = 24) and 3.64 µs at ff (N = 20), in the same bands and trims as the table above.

## Planted fault

tests/faults/logic_retrim_watchdog.patch makes the step 5 watchdog the figure for the reset margin of 10 (293 cycles) instead of following TRIM_MARGIN. The re-trim cases at margin 15 with q_stop five codes higher must search down from q + 4 and take 336 cycles, so all five end in cal_fail with cause 13 and the bench reports 10 failures (`signoff sim signoff/rungyro.toml logic` in a copy of the project with the patch applied by `git apply`). The re-trim cases whose q_stop lies below the first code take 155 cycles and pass with the patch.

## Synthesis

`make logic-synth` reads the sources with read_slang in Yosys, synthesises rungyro_logic and fails on any latch. It gives 2073 generic cells, 273 of them flops, and no latch (build/logic/synth_stat.txt). The OpenROAD flow is not built yet.

## Open points

- The neighbour's q_stop is taken from the VCO's rule of at most one code between adjacent bands. A VCO that breaks it upwards by more than the margin leaves the neighbour dead at its own trim, and the own band is kept (the dead-neighbour case). One that breaks it downwards gives the neighbour a code or more of extra margin and a count up to 3.5 % low.
- The re-trim's first code takes the VCO's rule on trust for moves of up to 4 bands. A band whose q_stop lies 5 or more codes above the old band's costs the restart and the longer search from q + 4, and one more than 7 codes below it at the reset margin runs over the watchdog.
- The second visit of step 4 (198 cycles) is now the largest part of a calibration with a band move, with the re-trim (135 to 155) and the trim (157 to 217) next.
- The dividers must count the VCO down to q_stop + 1 at the coarse band, where it runs 40 to 66 % above its q = 31 frequency, or the trim reads a stopped tank and stops high.
- The PFD gives `wide` (its notes); the lock detector uses it as described above.
- The VCO notes report that a short en pulse can leave the core latched. The restart here holds en low for one reference cycle (4 ns).

## Design notes

| Problem | Cause | Fix |
|---|---|---|
| Writes right after reset release were lost in the testbench, and every ratio locked at N = 20 | the registers leave reset two edges after rst_n, on the synchronised reset | the testbench waits two edges; the register notes say so; each ratio case checks m |
| Probes took 22 cycles instead of 20 (a margin-7 re-trim took 304 cycles against 315), which by the arithmetic puts a two-code re-trim at margin 3 over its watchdog | done was registered, and each block spent a cycle issuing the next probe | done and the count are given in the probe's last cycle and the next probe starts on that edge |
| The first over-range case (dividers failing above 6.2 GHz at N = 24) trimmed to q = 21 instead of 15 | dividers failing at the coarse band near q_stop read as a stopped tank, so the trim stopped high (the safe side) | the case now keeps to the divider rule of the design (dividers work up to the top of every band the trim and fine choice visit); over range in step 4, which moved down 3 bands, now moves down one |
| Calibration with all bands 40 % slow failed with cause 1 in the trim instead of cause 2 | a tank below half the target reads as stopped | noted above; the case uses bands 30 % slow |
| With the second VCO cut's bands, the fine choice at tt could not reach the target from the coarse band (count 84 at the coarse band, 4 bands away) | f at q_stop + 10 is 21 to 32 % above f at q = 31, and the move table stopped at 3 bands | the table moves up to 7 bands each way |
| The band override case failed to lock after the margin change | the testbench wrote the best band at margin 3 into BAND_OVR | it uses the reset margin |
| Bands 30 % slow failed with cause 1 in step 1 instead of cause 2 with the new bands | band 8 at q = 31 is 25 % below its trimmed frequency, so below half of 6 GHz | noted above; the case uses the ss bands 20 % slow |
| The first over-range case on the new bands failed in step 1 with cause 1 | band 8, which step 1 tests, was itself above the divider limit | the case reads over range at band 12 in the coarse search, with q_stop near 31 so that the trim stays below the divider limit |
| Lock never came in the model with zero phase error | the model dropped an fb_clk edge that fell exactly on the end of a reference cycle | edges on the end of an interval belong to it |
| The case of ratio 8 at tt kept band 5, 6.0 % above 4.0 GHz, where band 4 ran 1.7 % below | step 4 counted every band at the coarse band's trim, and band 5's q_stop is one code below band 7's, which moves f by about half a band | the comparison runs after the re-trim, with the neighbour at its own trim from two stop tests |
| With the comparison at own trims, the case of 10 % error by count held lock | the case set its error from the fine range alone, and the band now chosen (4.6 % below, from a tie at 3 counts) brought the loop back inside its range | the error is set from the chosen band's centre, as in the 1 % case, so the frequency stays 10 % off with the control at its end |
| Icarus refused the band search after the change (assignment requires an explicit cast) | a conditional expression of two enum values assigned to the state | an if and else |
| Icarus left band[0] unknown after reset | Icarus 13 read a package constant inside a port expression (`.initial_band(sel ? a : K)`) as z; a four-line scratch case shows it | the expression moved to a wire in rungyro_logic |
| The model at ss and N = 20, pump at icode 8, ended in cal_fail 3.86 µs after reset release (cause 15) | step 6 ended while the control still swung after hold fell, the first lock window saw `wide`, and step 7's own 82-cycle watchdog allowed one pair of windows only | a failed window goes back to step 6, and steps 6 and 7 share one watchdog of 298 cycles from hold falling; the same case then locked at 3.991 µs |
| The first failed-window case, a 10 % frequency error for 4 cycles, did not fail the window once new cases ran before it | in that band the testbench model's loop sat at −0.043 cycles of phase error, and the kick only moved it to +0.057, inside Tref/16 | the case forces `wide` for the 4 cycles |
| New cases placed among the others changed the band choices of later cases (the dead-neighbour case no longer reached its neighbour) | the model draws every start phase in turn from one seed, and the counts depend on it | new cases run last |
| The largest calibration took 4.49 µs in the model at tt, 0.51 µs inside the limit, with 1.34 µs of it in the re-trim | the re-trim stepped down one code at a time from q + 4 = q_stop + 14 | it starts at the old band's q_stop + 5 and falls back to q + 4 only when the tank has stopped there |
