Design notes
============

Each entry is a failure we met, with its cause and the fix. The block notes
in ``doc/notes/`` keep the sizes and the figures of each block in more
detail.

Closing the loop
----------------

The loop was closed first on behavioural stand-ins (``benches/standins/``,
bench decks only), and then each block was swapped for its transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The loop deck with the transistor divide-by-2 found no operating point (gmin and source stepping failed).
     - The CML latches, the TSPC counter and the PFD flip-flops have no unique DC state.
     - The loop bench powers the chip up from zero: the supply and every static level ramp in 1 ns, the transient starts with ``uic``, and en rises at 2 ns.
   * - With the transistor counter, PFD and pump in the loop, the control ran to −280 mV and the loop slipped cycles.
     - Two faults at once. The filter started at 0 V after the power-up ramp, and the pump's CMFB needs microseconds to lift it, so vcp and vcn sat near 50 mV. And the counter's output showed a 0.25 to 0.35 V spike on every clock edge, which the PFD took as fb edges.
     - The filter nodes are preset to the pump's common mode (0.643 vdd). In the counter's retime flop the evaluate path of the precharged node (Nrt7, Nrt8) went from 1 to 4 fins, so that node falls before the output stage can discharge. The spike is now 10 mV at tt (counter clocked by the real cml2cmos).
   * - The stand-in VCO started at 6.6 kV in the operating point.
     - Its start-up kick was a current into an integrator node, active at time zero, with only a leak to hold that node.
     - The kick is a small current gated by en.
   * - The log check failed runs that had converged.
     - ngspice prints "singular matrix" during gmin stepping that then succeeds.
     - That warning no longer counts as a failure; a real failure still shows as an abort or "timestep too small".
   * - The first transistor lock run took about 38 minutes, estimated from its first 60 ns.
     - Two passes simulate the 40 ns start-up twice, and a fixed run length has to allow for the slowest settling.
     - One ngspice session driven through a pipe: it pauses at 40 ns, places the reference on the next fb edge by ``alter``, and then runs a reference cycle at a time until the phase error has settled, plus 8 cycles. A development run at tt on an earlier cut of the VCO (band 9, q = 22, hold frequency within 0.1 % of 5 GHz) then locked with 15 locked cycles in 27 minutes.
   * - With the VCO cut that followed (band 9, q = 19 from the trim search), the same run at tt took more than 50 minutes and had not settled 350 ns after the step.
     - In hold the band centre sat about 1 % above 5 GHz, so the loop first had to acquire frequency: the phase error peaked at −249 ps and then decayed with a time constant of about 110 ns, close to the filter's R1·C1 of 120 ns. The bias current also settled for about 60 ns after power-up, so the hold frequency drifted until then.
     - Not fixed. With the VCO as committed the trim search picks band 8, q = 5 at tt, which runs about 0.5 % below 5 GHz in hold; the sign-off run then locked 421 ns into the run after the phase error swung to +128 ps, in 47 minutes of ngspice. The slow tail after a frequency error is a property of the plan's filter (zero at 1.3 MHz).
   * - The specification's split (behavioural settling, then ten transistor cycles started in lock) was built and tried at tt, and missed: the VCO ran 0.25 to 0.5 % off the preset frequency, and every cycle slipped.
     - The control preset came from short VCO runs that start from their operating point, while the loop deck powers up and its bias settles for about 60 ns. With the pump codes at zero the PFD still held DN high for 100 ns while it waited, and the pump's residual current moved the preset.
     - The split was taken out again; the loop bench runs the whole transistor loop. A split that works needs the lock control measured in the loop deck itself.
   * - The loop deck's first pre-roll missed 5.0 GHz by −6.8e-4 at tt on every run, and by −3.4e-3 at ss, so every corner ran its pre-roll twice.
     - The vco bench's f(v) sits 5e-4 above the oscillator run with the loop deck's timing at the same common mode, and f moves by 1.35e-4 a mV of the control's common mode, which the pump holds at 0.643 vdd only until it comes on. Each reset pulse then takes about 1 mV off it. At ss the power-up also pulls vcp − vcn 0.8 mV off its preset.
     - Before the loop runs, a pump deck on the loop deck's timeline gives the common mode and the move of vcp − vcn, and an oscillator deck finds the control for 5.0 GHz there by secants (loop notes, section "Preset at the loop deck's common mode"). The first pre-roll then landed within 1.2e-4 at tt, ss and ff. Whether the same creep of the common mode is the control's drift after the step (acquired_ppm) was not checked.
   * - With the floating filter and the new pump, the step moved −987 ppm of frequency over the settling at tt, and the model missed model_settling at ss (33 %) once that was fixed.
     - The control's common mode rests on 0.1 pF a side. It settled under the pump for tens of ns after the pre-roll's old end, and during the step every lone pulse takes common-mode charge that the pump's correction returns only in the reset overlap, so the common mode sagged 7.2 mV at ss while the error stayed positive. f follows the common mode at about 1e-4 a mV, and the model held its common mode on C1.
     - The pump deck and the pre-roll run until the common mode is steady within 0.05 mV. The model's twin carries the common mode on a node of its own, from held runs of the real pump, and its VCO reads it through the oscillator's measured common-mode slope (loop notes, section "With the floating filter and the new pump").

Bias
----

- With a 2 pF filter capacitor and a 2-fin bypass gate, ib_vco was still 0.82 % low 100 ns after pd fell at tt, because the gate's 9 kΩ set a 20 ns tail. The gate was widened, C lowered to 1.2 pF and R raised to keep the pole.
- A pull-down from the ib_vco port to vss leaked 1.7 nA at 125 °C into the filter resistor and left ib_vco 0.23 % low at ss. Power-down now reaches the port through a switch to the raw node, which has no voltage across it in operation.
- A 10-fin NMOS in the bypass stepped ib_vco by 0.19 % at ff when fast fell (charge injection). A 4-fin NMOS against the 10-fin PMOS brings that to 0.09 %.
- At the default reltol the currents wandered by about 0.2 %, too coarse for a 0.3 % check, so the bench runs at reltol = 1e-5 with pd and fast driven through bench inverters.
- The Vsg loop that makes the CTAT half of ib_cp rang, and long runs stopped. A 50 fF capacitor sets its dominant pole.
- The stacked ib_cp copies had floating inner nodes in power-down, and the operating point failed at ff. Pull-ups hold them at vdd.

VCO
---

- The core with device capacitance only rang at 36 to 63 GHz and did not oscillate, because gm/C of bare devices is far above 5 GHz. Off-state NMOS devices are the tank capacitors (flat over the swing, and they follow the process, not cap_scale).
- The tank latched with 80 mV of offset. The PMOS path is AC-coupled, so its negative conductance had nothing to hold it at DC; its diode and cross-coupled loads are now equal.
- The amplitude grew and collapsed every 4 to 7 ns (squegging), because the PMOS-pair gate bias (500 kΩ) followed the swing too slowly. With 60 kΩ the tank settles in 2 to 3 ns.
- With the real divider and buffer on the tank, band 8 fell from 180 to 97 mVpp. The cross-coupled loads grew to 92 fins.
- Bands 12 to 15 did not oscillate, with the tank common mode at 0.46 to 0.52 V, because the sense device could not run the larger PMOS tail. A second PMOS tail device is switched in by band3.
- The tank stuck at 0.1 V after en with the wider PMOS tail, whose gate floated while en was low. It now has a pull-up while en is low.
- One trim code was worth half the excess conductance, so q_stop came out at 29 or 30. The low trim bits are now stacks of 8, 4 and 2 devices.
- The operating point at ff aborted (the tank's latch and the large capacitor devices). The VCO benches now power up from zero with a supply ramp and ``uic``, as the loop bench does.
- There was no oscillation at ss, with too little excess gain at 125 °C. The cross-coupled loads grew and the reference mirror went from 20 to 25 µA, which also brought Kvco/f from 0.70 to 0.56 per volt.
- The low bands latched with 108 cross-coupled fins; they have 96, and the extra 12 are switched in for bands 8 to 15. The latch at start-up is not fixed: at tt and ss bands 0 to 4, 12 and 13 still latch or do not start within 30 ns.
- Restarting a decayed tank with a 0.3 ns en pulse latched every band, so the vco bench restarts at q = 31 with en kept high.
- The vco bench took 28 minutes a corner. It now runs each band in one ngspice session (trim steps of 4, then of 1, with the code and control altered while the run is stopped), about 13 minutes a corner on two cores.

The prototypes for the VCO's second cut were scratch decks of the core with the real bias block, divide-by-2 and output buffer (VCO notes, section "Prototype runs"). They met the following.

- .pz gave no usable poles for the core, because it ran into its iteration limit. The bench fits a sum of poles to the differential tank impedance from an .ac instead.
- Taking the resonance where Im(Y) crosses zero picked the wrong crossing when the main mode grew fast, so the conductance there gave a wrong q_stop. The growth rate of the fitted main mode is used instead.
- Cross-coupled inner loads biased as current sources gave a second operating point with the tank at 0.09 V and the NMOS pair off. Pull-ups now lift the tank, so below the pair's threshold they are the only current into it and that state is gone.
- With 8-fin pull-ups, a transient from zero at ss and −40 °C still settled with the tank at 0.10 V, because the off PMOS tail's leakage matched them. The pull-ups are 24 fins. That transient was not repeated with them.
- The operating point at −40 °C often failed with NaN in the first Newton step, and source stepping took one to several minutes a band.
- The band current spanned 3.08 : 1 against the 3.40 : 1 designed, because each mirror's output Vds moves with the band current. A replica tail reference gives the tail its own Vds, and the band ratio was raised.
- A trim of PMOS devices whose gates follow the loads tracked band and process, but q_stop moved by 9 to 16 codes from −40 to 125 °C at tt. A trim of NMOS devices with their gates at vdd held temperature, but q_stop spread from 2 to 26 over the corners. Both kinds now sit in parallel, with the PMOS kind carrying about 57 % of the conductance at tt.
- With the PMOS path AC-coupled, a linear model of the half-circuit showed a slow mode growing faster than the main pair whenever the main pair grew, for coupling corners of 30, 133 and 530 MHz. The PMOS pair is DC-coupled through NMOS source followers.
- Coupling the inner cross-coupled loads through a high-pass made a relaxation mode of its own, at 0.41 GHz growing at +167 MHz in band 0 at tt and q = 31. That coupling was dropped.
- In the DC-coupled prototype, band 0 at ff had a real pole at +48 MHz at q = 31, and band 7 at tt grew to 243 mVpp at q = 31 and then fell into an offset state with no zero crossing, because the comp nodes' conductance was too small for the inner cross loads. The comp cross load was removed for the second cut (design review, RV-5 and RV-7).
- With the VCO at rest, the output buffer showed a differential mode at 1.73 GHz growing at +131 MHz (tt, band 15), gone with the buffer off the tank. The fit drops poles that are also found with en low, and the buffer's self-bias was raised (see below).

The second cut itself (VCO notes, section "Failures met in the second cut") met these.

- After the divide-by-2 and the output buffer changed, the bench's transients in bands 2 to 4 at tt stopped at 15 ps on a too-small time step. They started with ``uic`` from the en-low .op, so the devices' internal nodes started at 0 V and the first step kicked the tank above 1 V. The transients now start from the same .ic lines without ``uic``, and only the supply-ramp check keeps it.
- The divide-by-2's preamplifier and latches are bistable, and every .op lands on their balanced, metastable solution (a real pole near +6.8 GHz with en low), because gmin stepping loses the nodesets. The transients start the divider latched at its rest levels.
- The transient check of q_stop read two codes off, because its fit took in the 110 mVpp kick that en leaves on the tank for about 1.5 ns. The fit starts 3 ns after en.
- At ff (−40 °C) one band's .op at the calibrated code failed with the one option that had balanced q = 31. The bench falls back on every option and still requires a balanced tank.
- Three rows still miss (drift room at tt and ss, headroom through the swing and the divider's quiet time at ss). Three attempts are recorded in the VCO notes, section "Attempts at the missed rows"; the third met both VCO rows at ss and tt but broke the largest band step at ff, so it was reverted.

Divide-by-2 and CML-to-CMOS
---------------------------

- A symmetric CML loop without a preamplifier either ignored a 100 mVpp clock or ran by itself at 25 to 30 GHz. A clock preamplifier and unequal clock pairs (6 fins track, 24 hold) make each latch hold when the clock stops. A 2 : 1 ratio still self-oscillated at ss near 1 GHz; 4 : 1 does not.
- With 8-fin latch pairs the loop ran by itself at zero input, because the clock devices had only 50 mV across them. The latch pairs are 16 and 24 fins.
- The cml2cmos second stage with a larger tail than the first rested at 0.14 V and gave 52.6 % duty at tt. It is an exact copy of the first stage.
- An 8/8-fin output inverter gave a 37 ps rise against a 27 ps fall at ss (46.4 % duty at 6 GHz). The PMOS is 10 fins.
- With its gates on the 0.42 V tank common mode, the divide-by-2 preamplifier's tail had −50 mV of margin at ss. The preamplifier is now AC-coupled through 20 fF, with its gates biased from its own output common mode.
- Once the tails had their headroom, the 4 : 1 clock pairs stopped holding at 0.665 V. At ff, 125 °C and 0.665 V the hold device had 23 mV across it, the split fell to 70 : 30 and the loop ran at 3.3 GHz with no input. The preamplifier got a weak cross-coupled pair, which makes it bistable with about 5 mV of hysteresis, so a stopped tank leaves one latch fully transparent and the other fully holding, and the latches are symmetric again.
- That cross-coupled pair at 80 µA was not bistable at ss, and the latches' kickback kept the preamplifier near balance, so the loop rang. At 200 µA (17 mV of hysteresis) a 100 mVpp clock at 12 GHz could no longer flip it at ff, 125 °C and 0.665 V. It runs at 140 µA.
- 36-fin clock pairs with 32-fin data pairs held the divider to 10 GHz at ss. The data pairs are 24 fins with 2.5 kΩ loads.
- The output buffer's tails sat 120 mV inside triode, because a current source under a self-biased inverter has no room at 0.665 V. The stages run from switches, which a detector on ib_buf opens at power-down.
- The output buffer's input was inductive from 0.8 to 2 GHz (−0.8 fF at tt), because its 200 kΩ self-bias put the input corner near 1 GHz, where the inverter gain already falls. The self-bias is 1 MΩ, so the input is a plain RC at every frequency. The growing mode that the VCO plan's prototypes showed at 1.73 GHz was not reproduced on the cml2cmos bench itself.
- With the AC-coupled converter behind the divide-by-2, a stopped tank still gave one div_clk edge about 3.5 ns after the stop: the input decayed through the coupling and the output drifted through its trip point. The feedback path now has its own converter (cml2cmos_fb), DC-coupled, with a set offset of 32 to 50 mV from a 2 : 1 input pair and a 2 : 3 mirror.
- The first inverter of that converter tripped near 0.3 V, right at the mirror's low level, and the duty at 5 GHz was 69 %. With 8 P and 1 N fins it trips near 0.42 V.
- At half its present widths the converter's offset spread was 13.5 mV at ss, and one seed in 30 reversed it (+6.8 mV). The widths were doubled, which brings the spread to about 6 mV.
- The converter's .noise run returned no data behind a save list, so it runs before the saved analyses. A DC sweep read the gain 25 times low at ss and −40 °C, so the gain now comes from the noise run at the offset point. The small-signal runs on the tank's loads started from the bistable preamplifier's balanced point, which it never rests at, so the bench pulls 5 µA from one of its outputs to start them from a latched state.

Counter and PFD
---------------

- The counter's output glitched on every clock edge in the loop (see above); the retime flop's evaluate path is now 4 fins.
- The counter's operating point did not converge with m2 high, because several TSPC nodes have no DC path in some states. Its bench starts from zero with a ramped supply and ``uic``, which is also the power-up the counter must survive.
- At ss the counter bench read 11.33 for M = 12, because it measured from the runt pulse of the first output period. It now skips one output period.
- The 1.25 GHz case of the counter bench stopped on a time step too small at the clock node with 8 ps steps. It runs at 4 ps.
- A NOR and two inverters as the PFD reset delay spread from 46.7 ps (ff) to 89.5 ps (ss). Most of the delay is now an RC into an 8-fin inverter, 47 to 64 ps over the corners.
- upb lagged up by 18 ps when one inverter made upb and drove the reset gate. A separate fast inverter brings the lag to 7.4 ps.

Charge pump
-----------

- Icp read 13 % high at tt and 24 % at ff, because each bias fold added a DIBL error. The DAC now mirrors straight from ib_cp.
- The pump then read 10 to 15 % low: the 4 to 5 mV switch drop degenerates a subthreshold source. Each reference now carries an always-on copy of the switch.
- The pull current was 8 % off the push, because the NMOS reference drain sat at 0.28 V while the outputs sit near 0.45 V. A source follower lifts it.
- At icode 15 the push fell 17 % at 0.51 V at ss (PMOS source out of saturation). The sources grew from 16 to 96 fins.
- A 1σ threshold offset on one 1-fin common-mode keeper gave −36.5 dBc of reference spur and about 230 ps of static phase offset, because the CMFB acted through separate continuous keeper currents whose mismatch was charge injected every cycle. The CMFB now steers the pump's own sources, and no continuous current of the pump's own reaches the filter.
- From power-up the filter common mode needed 3 to 5 µs to reach 0.45 V, the CMFB's slew. While hold is high a low-ohm copy of the 0.643 vdd divider now drives both outputs, and transmission gates across R1 let C1 follow directly.
- Icp drifted by up to 31 % over temperature through plain diode mirrors at Vsg. The sinks are now binary banks straight on ib_cp, the sources stacked pairs on a lifted reference line, and ib_cp the sum of a PTAT and a CTAT current, each through a resistor that takes res_scale.
- The CMFB's reference half was starved (20 mV across it) at ff and 125 °C, and the common mode settled 50 mV off. The CMFB moved onto the source line with matched drains, and its tails to 0.8 of that line.
- The control moved 8 to 10 mV in 40 ns at icode 0 and 125 °C, because the DN source leaked through its closed rail switch while the PFD held DN high. The rail switches are now driven by the pump's own inverters and held off at icode 0 and in hold.
- The operating point at icode 15 did not converge at ff: the icode decoder's PMOS chain floated. Each inner node has a pull-down. icode 15 then read 5 % low from the drop across the shared 16-fin sink switch, which is now 32 fins.
- After icode 0 to 8 the pump current was 5 to 70 % low for the first nanosecond, because the source line started from vdd. The DAC keeps its icode 8 current while icode is 0.
- The ib_cp copies lost 5 % of current for 5 % less supply; they are stacked pairs now.
- A cp bench stopped with "timestep too small" on the UP edge at ff, 125 °C, 0.665 V. The gate-tunnelling model was not the cause (switching it off changed nothing). Newton iterates logged inside the device model showed a floating rail node jumping from 0.17 V to −1.6 V and −4.3 V within one 12.8 ps step, longer than the switch's own edge, and then overflowing to NaN, because the model has no voltage limiting. About twenty circuit changes (gate resistors, weaker drivers, node capacitors, moved switches) did not remove it reliably at a 20 ps step. The benches now take steps of at most 5 ps across pump edges, and the crossing stays a row.
- With the loop filter's capacitors floating between the sides, the common mode in lock moved 70 mV within each reference cycle and settled 73 mV below the reference at tt. In the reset overlap the sources gave 0.65 to 0.9 of the sinks' charge, because each rail switch kicked the source line up by about 30 mV through the sources' gates as it closed, and the CMFB on the source line corrects little within an 80 ps overlap. With the earlier 8.4 pF a side the CM left the reference at 0.04 mV a cycle, about 10 µs per e-fold, which is why no bench had shown it. The source line now carries 300 fF, each output 0.1 pF, and a correction sink on each output conducts during the overlap only; the CM settles within 16 mV of the reference at icode 8 and 15 at every corner.
- With the source line held, the pump's gain in lock rose by 18 to 20 %, and the model bench missed the phase margin (42.6°) and the widest bandwidth (27.0 MHz) at ff. R1 went from 15 to 11.5 kΩ; 12.5 kΩ would have kept Icp·R1, but its higher C2 pole widened the loop to 26.1 MHz at ss and −40 °C.

Benches and the loop
--------------------

- Steps longer than 2.5 ps aborted the whole-loop run on the first divider edges: 4 ps at 2.4 ns and 3.5 ps at 13 ns at tt, 3 ps at 28 ns at ff. Gear integration aborted too. The loop bench takes 2.5 ps steps.
- With en at 2 ns, before the bias was up, the first VCO latched with its tank at 0.11 to 0.17 V until ib_vco arrived (about 25 ns at tt), and meanwhile the divide-by-2 ran by itself near 7 GHz. The benches raise en at 20 ns. The first cut's "does not start at band 15, tt" and "15.06 GHz at ff" figures of the divider chain came from that early en.
- fast falling at 40 ns, before the bias had settled (about 65 ns at tt), left f 0.7 % low, recovering with the filter's 230 ns time constant. fast stays high until the first reference edge, after f is steady.
- A loop drifting 1 ps a cycle scored 39 locked cycles, and a VCO edge 1 ps either side of a reference edge gave counts of 21 and 19. Locked cycles now count only after settling with no trend, and VCO periods are counted by phase interpolated at each edge.
- On the second VCO the loop bench took its control guess from a default Kvco/f, because the vco bench had renamed its f(v) and the loop bench fell back silently. A missing f(v) now fails the bench.
- A 24-minute run printed nothing, because the model's half raised after the transistor run. The transistor figures are printed first, and a failure of the model's half is reported after them and still fails the bench.
- At ss an early stop of each pre-roll, extrapolating its final frequency from three looks, was off by up to 5e-3, and five control runs did not land. Every pre-roll runs until it is steady again, and the preset control comes from a parabola through the vco bench's f(v), corrected for the loop deck's longer step.
- The model's step at ss swung to −135 ps, because it started from the preset control while C1 had lost 3.4 mV to the power-up kick. The model starts from the control at the first reference edge.
- The whole loop at ss took 31 to 34 core-minutes, over the 30 a corner, so CI ran the split at ss. The bias block now starts at its operating point, the supply rises in 0.2 ns, the pre-roll need not wait for ib_vco, and four cycles follow the settling instead of eight, so the whole run takes 1015 to 1080 core-seconds a corner on a half-loaded machine and CI runs it at every corner.
- The whole sign-off took about 221 and 228 core-minutes in two CI runs (commits 3024f9f and 98b1000, summed from the core times the benches print) against its 200. signoff runs a bench run on every core, and the vco bench ran two ngspice sessions of its own, so up to 12 simulations shared the 8 cores; a run of a 21-stage ring took 1.6 times as long at that load as with 8 at once, and the vco bench took 1121 to 1507 core-seconds a corner in CI against 694 s alone at tt. Each bench run is now one ngspice process, and the vco bench's transients take 50 steps a cycle up to the loop deck's 4 ps and hold each control point 1.5 ns instead of 2 ns. In CI (commit e3eb46c) the vco bench took 627 to 760 s a corner and the whole of CI 192.1 core-minutes.
- The first cycle after the step moved the error by 0.17 ps where the model moved it by 9.6 ps, because the PFD's DN side was latched when the pump came on with the first reference edge. The reference now follows fb through the pre-roll with the pump on, and a clock takes it over for the step, in the transistor run and the model's twin alike.
- fast fell with the first reference edge and its 0.06 to 0.09 % kick of ib_vco decayed over the 230 to 306 ns of the bias filter, inside the settling. fast stays high through the phase-step run, since its fall belongs to acquisition.
- The model's twin started at the transistors' control, 5.7e-4 slow in its own f(v). It now takes its own control for the transistors' pre-roll frequency.
- acquired_ppm read +1087 and +2106 and correction_sign −1 at ff, because the control was read on the step's own pulse spike on C2. It is read between pulses now.
- The step came out 2 to 7 ps larger than 100 ps, because the next fb edge was predicted from five periods while the VCO still settled. The last two periods are used.
- A supply step at t = 0 stopped the ff deck on a time step too small at en. The supply rises in 0.2 ns.
- The vco bench's core_s added up ngspice's reported analysis time, which the reset before every small-signal analysis clears, so it left out most of those runs and the fits (about 90 of 553 s at tt). It now prints the CPU time of the bench and its ngspice sessions for each part, with ngspice's own count beside it (vco bench notes, section "Cost").
- The vco bench read supply pushing from a 35 mV step held 1.5 ns, 11.3 GHz/V in band 9 at tt where runs from their own operating points give 16.9 GHz/V, because the bias block's slowest pole with fast high has a 5.3 ns time constant. Pushing now comes from runs at vdd ± 17.5 mV, each from its own operating point.
- The small-signal resonance at the calibrated code moved −2.0 % and +8.6 % from 25 °C to −40 and 125 °C (tt, band 9) where the oscillation moved −6.1 % and +23.6 %, because the swing changes with temperature. The drift figures of the vco bench come from transients.
- The area estimate stopped CI's tests once the filter took its capacitors from subcircuit parameters (``{c1*cap_scale}``), because it substituted only the corner parameters. It reads each subcircuit's default parameters now, and refuses an instance that sets parameters. The datasheet's area table is generated by ``make area`` and a test keeps it equal to the circuits' table.
- A calibration at one temperature end was lost at the other: f at fixed codes rose about 30 % from −40 to 125 °C, because the bias core's nearly PTAT current reached the tail through a chain of mirrors that added their own drift. The chain now runs on a local rail that tracks its diodes, ib_vco follows a curved law (a copy of the core less a squarer's output), and the VCO's degenerated first mirror adds the rest of the rise behind the control input. f holds within 1.23 % at tt and 1.75 % at ss, and within 2.91 % at ff, where band 1 at 125 °C is still out (VCO notes).
- The pump's current was held flat over temperature on the premise that the VCO holds Kvco/f, which it did not (Kvco/f fell 2.6 times from −40 to 125 °C). ib_cp is now a copy of ib_vco, so Icp follows the VCO's reference and Icp × Kvco holds within 1.16 : 1. The pump rows that hold Icp·res_scale flat now read 15 to 19 % at −40 °C (bias notes).
- At ss and −40 °C the VCO's rail took about 4 ns to come up after en, and the tank was not running 5 ns after en. The rail's compensation capacitor now returns to en_b, which kicks the pass gate down as en rises.


Model
-----

- OpenVAF rejected array parameters and macro token pasting, so the oscillator takes nine scalar parameters a band, selected by a case statement.
- The model ran 1e-4 slow at 1 ps steps, from the dispersion of trapezoidal integration. The oscillator prewarps its frequency for the deck's step.
- fb ran 4e-4 fast during the pre-roll, because a ±20 mV divider input latch moved its crossing while the swing grew. The latch is 2 mV.
- A run slowed as it went on, because wrdata rereads the whole history each time. The bench reads every 16 cycles.
- On the second VCO the model locked N = 20 in band 15 near 10 GHz, because the divide-by-2's 149 ps delay sat in the toggle flop's own clock path, so above 6.7 GHz the flop missed toggles. The delay is a line after the flop, with a test at 8.3 GHz.
- The adapter's VCO transients stopped on a too-small time step at the bias block within 15 ps of the start (uic, 3 ps steps), and the pump run at −40 °C did the same at 20 ps steps. The transients start without uic and retry at 2.5 and 2 ps; the pump reruns at 8 ps.
- At 125 °C a tank that had not started read as steady. Steady also needs 30 mVpp.
- The start-time fit failed at tt and ff, because en leaves a 90 mV burst on the tank. The growth is fitted from the last half cycle below 5 %, after the burst.
- The model's step corrected about a quarter faster than the transistors'. The DC step of the pump overstates what 50 to 150 ps pulses deliver, and short pulses carry an excess of charge. Icp and that excess (pump_bump, pump_bump_time) now come from the charge per cycle of pulses through the real PFD at 0 to ±100 ps of error.
- The pulse run stopped at the bias block's pdb node at ff in its operating point. It starts from the bias block's own operating point with uic.
- The model's fb edges sat on its 0.5 ps time step, which showed in the settling tail. fb is timed by its interpolated VCO crossings.


Logic
-----

- Register writes right after reset were lost, so every ratio case of the testbench ran at N = 20. The register block leaves reset two edges after rst_n; the testbench waits, the register map says so, and each ratio case checks M.
- Probes took 22 cycles instead of 20, because probe done was registered and one more cycle issued the next probe. Done and the count now come in the probe's last cycle.
- The model of the testbench never locked at zero phase error: it dropped an fb edge landing exactly on the end of a count window. Edges on the end of a window belong to it.
- Icarus left band[0] at z after reset: Icarus 13 reads a package constant inside a port-connection expression as z. The expression is a wire now.
- The VCO's second cut calibrates at q_stop + 10, which the 3-bit TRIM_MARGIN could not hold. The register is 4 bits with reset 10, and the step timer 10 bits, since the re-trim watchdog at margin 15 (515 cycles) overflowed 9. The shorter re-trim below brought that watchdog down to 418 cycles, and the timer kept its 10 bits.
- f at q_stop + 10 lies 21 to 32 % above f at q = 31, so the fine move after the coarse search needed 4 bands where the table stopped at 3. It now goes to 7.
- At N = 16 with the tt bands the logic kept band 5, 6 % above the target, where band 4 was 1.7 % below, because every band was counted at the coarse band's trim and one code of q_stop moves f by about half a band. After the re-trim the band and its nearer neighbour are now each counted at their own trim, the neighbour's q_stop from two stop tests (0.18 µs more in the worst lock).
- At ss, N = 20 ended in cal_fail 3.86 µs after reset release. Step 6 ended during the control's swing after hold fell, the first lock window then saw `wide`, and step 7's own 82-cycle watchdog left room for only one pair of windows. A failed window now sends the loop back to step 6, and steps 6 and 7 share one watchdog of 298 cycles from hold falling.
- A testbench case meant to fail a lock window with a 10 % frequency kick did not fail it in some bands, because the testbench's loop absorbed the kick within Tref/16. The case forces `wide` instead.
- New testbench cases changed the band choices of the cases after them, because every start phase is drawn from one seed in turn. New cases run last.
- The re-trim after a band move took 1.34 µs of the 4.49 µs worst lock, stepping down one code at a time from q_stop + 14. It starts at the old band's q_stop + 5 now.

Loop gain
---------

- At ss the least closed-loop bandwidth read 4.39 MHz against at least 5, because the VCO's Kvco/f falls to 0.37 to 0.39 per volt at 125 °C and the loop analysis took the pump's settled current as Icp. The pump code out of reset went from 8 to 10, which lifted it to 5.24 MHz.
- The pulse run of the model then showed that the real PFD and pump deliver 1.27 to 1.39 times the settled current per ps of phase error at ±5 ps, and about 0.8 times at 50 to 100 ps. The loop in lock works within a few ps of zero error, so the loop analysis now takes the gain at ±5 ps. At icode 10 that would have put the least margin at ff near 44° and the most bandwidth near 26.5 MHz, so the reset code went back to 8 (52.9°, 56.3° and 47.4°, 5.91 to 23.2 MHz over the corners). The benches and the model read the code from the logic's package, so they can't drift from it. The 4 : 1 spread of bandwidth over the corners comes from the VCO's temperature drift, which the margins work takes up.
- With the oscillator and bias block that hold f over temperature, Kvco/f at 5 GHz rose to 0.8 per volt at ss and 1.43 at ff, and the model bench read 29.0° and 46.7 MHz at ff and 40.2° and 35.3 MHz at tt with R1 at 11.5 kΩ. Icp is held by the pump's rows, so R1 went to 4.8 kΩ and C1 to 8.5 pF (pump notes, section "Filter"). The 1.8 times spread of Kvco/f between ss and ff leaves about 5 % at the narrow end and 8 % at the wide end.
- On the same oscillator the model's twin read Kvco 14 % below the loop deck at tt (5.25 against 6.11 GHz/V), and missed model_peak_error and model_settling (27.9 and 25.9 %). The twin now scales the band's f(v) to the loop deck's slope at the preset control.
