=======================
seabias design failures
=======================

Each failure below was met in a simulation of the schematic, or of the extracted layout where the note says so, or in the layout's DRC and LVS. The note gives the cause and the fix.

1. Reference
============

1.1 No headroom with standard PMOS
   A standard pfet_01v8 diode needs about 1.2 V of source-gate voltage at ss_cold, which with the NMOS diode does not fit in 1.62 V. The PMOS of the core and its copies are pfet_01v8_lvt.

1.2 Power-down leakage of 29.6 nA at ff_hot
   About 180 um of low-Vt PMOS leaked 160 pA/um. A header alone left 7.3 nA, because the diode-connected devices conducted backwards into the switched rail once their gates were pulled to VDDA. The gate lines are now tied to the switched rail, and the block leaks 0.3 nA.

1.3 Supply sensitivity of 14%/V
   Short-channel effects in the NMOS whose drains follow VDDA. Cascodes gated by the CTAT node bring it to 6.3%/V.

1.4 Start-up latch disarmed on a 10 us ramp at ss_cold
   Junction and gate capacitance coupled the latch's nodes to the wrong states while VDDA ramped. Two MOS capacitors hold the armed state, and the pull-down that disarms it is doubled.

1.5 I_R 10% low on the extracted layout
   The resistors were simulated as one long res_high_po each but drawn as 8 and 41 strips, and every strip adds a head of about 400 ohm, so R1 and R2 read 10% high after extraction (17.99 uA at tt, 15.86 uA at ss_cold). The schematic now holds the strips as they are drawn, each 8.65 um long, and I_R is back at 19.98 uA at tt on the extracted layout (signoff run signoff/seabias_ref.toml).

1.6 CTAT loop margin of 43.4 deg at ff_hot
   The loop had read 64 to 67 deg with an L and C break at MNA's gate, but that break takes MNA's gate capacitance, most of the load on X, out of the loop. Probed in place with a series voltage and a shunt current, the schematic gave 44.7 deg at tt and 43.4 deg at ff_hot, against 45. A 0.2 pF MOS capacitor on Y (XCY) makes Y the dominant pole, and the extracted reference gives 64 to 68 deg (refloop bench).

1.7 pd_core switch tied to VSSA through the substrate only
   LVS refused the drawn reference because the switches' p-tap strip had no metal path to ground. The strip now runs into the ring.

1.8 Slow restart from the sleep state at ss_cold
   From the operating point with PD high, ICAL settled in 2.02 us at ss_cold (wake bench, extracted core). The floating VDDI had leaked to 1.35 V there and held the sum line VS at 1.11 V, so the sum mirror restarted weak, and VS (twelve units of 20 by 4 um, about 8 pF) was pulled down by 5 uA. At ff_hot VDDI had leaked to 0.5 V instead, the sum mirror restarted hard, IR overshot and IOUT1 to IOUT4 overshot by 17.5%. PD now grounds VP and VS, so every wake-up starts from one state, and the PMOS units are two fingers of 5 by 2 um at the same W/L, a quarter of the gate area. ICAL then settled in 1.86 us at ss_cold and the overshoot fell under 1%.

1.9 Wake-up of tens of microseconds after a short power-down
   PD empties the core in about 15 ns, but the start-up latch re-armed only through the weak pull-up XMSPU, which lifted ST to 0.42 V in 1 us and 1.45 V in 2 us at ss_cold. After a shorter PD the injector stayed off, Y started at VSSA, and the core crept up from near zero while ST charged. The outputs were still outside 1% 5 us after a PD of 0.1, 0.3 or 1 us at ss_cold and took 3.60 us after 0.3 us at tt, and a 0.3 us PD in the MSB trial ended the search at code 63 against 43, -67.4% through the precision resistor (wake_pulse and calibrate_pd benches, extracted core). XMSA, a PMOS from VDDA to ST gated by PDB, now arms the latch in every power-down. At W/L 1/1 a 20 ns PD still took 4.04 us at ss_cold, because ST reached only 0.34 V while the core emptied; at W/L 4/1, four 1 um fingers in the PD inverter's row, ST reaches 1.2 V in 15 ns, PD widths from 5 ns to 4 us settle within 1.71 us at ss_cold, and the pulsed search finds the clean boot's code at every corner.

2. Trim DAC
===========

2.1 Code buffers leaked 258 nA in power-down at ff_hot
   Fourteen minimum-length inverters held the code. They are now 0.5 um long and fed through a PMOS header that PD turns off.

2.2 Well slivers and tap contacts out of step in the drawn switch row
   The switch row's n-well stopped just short of the n-taps' own wells (nwell.1, nwell.2a), and its side tap columns overlapped the array's ring with contacts off its pitch (licon.1, licon.2, ct.2). The well is drawn out to the n-taps' edges, and the side columns stop where the ring begins.

2.3 Wrong operating points with a finer gmin step
   With gmin stepped a hundredfold instead of a thousandfold and the KLU solver, the DAC bench at ss_cold put 5 of 17 mismatch samples on a wrong operating point at one or two codes (38 uA against 22 uA, a step error of 72 LSB), where dynamic and true gmin stepping and source stepping failed and the pseudo-transient fallback ended elsewhere (signoff sim of the dac bench on the extracted DAC, reference and mirror). The DAC and mirror benches keep steps of a thousandfold with the default solver, and the row dac_step_error would catch such a point.

3. Comparator
=============

3.1 Systematic offset of 3.9 mV
   The set-reset latch loaded the StrongARM outputs with a capacitance that depends on its state, which favoured the previous decision. The outputs now drive equal buffers.

3.2 Preamplifier gain near 1
   Long diode loads put the preamplifier outputs at 1.15 V and gave a gain of 1.2. The loads are square diodes with a cross-coupled pair at 0.7 of their width.

3.3 Power-down leakage of 378 nA at ff_hot
   Minimum-length latch and logic gates, and then a low-Vt tail (20 nA), leaked with PD high. The latch and its logic are fed through a header that PD turns off, and the tail and its bias diode are standard devices. The block now leaks 0.6 nA.

3.4 Offset sigma of 1.13 to 1.17 mV with the input pair at twice its area
   The latch's input pair (2 um2) added about 0.8 mV referred to the input, as much as the old input pair. The latch inputs are now 8 um2, and the offset sigma is 0.94 to 0.96 mV at the three corners (model bench).

3.5 ICAL's wake-up slower with the larger input pair
   The comparator's input pair sits on the ICAL pin, and at 450 um2 each its gate area adds on the order of 1 pF (an estimate, not measured) to the pin's 10 pF. ICAL's wake-up at ss_cold rose from 1.76 us before the change to 1.82 us in the CI run, with no other circuit change between them (wake bench, extracted core). No fix is in place. Cutting the pair off the pin after DONE would remove the load.

4. Gate-line OTA
================

4.1 Loop gain of the wrong sign
   A standard pfet_01v8 pair left its tail in triode. The pair is low-Vt.

4.2 Wake-up of 1.38 us at ss_cold
   An output mirror device ran in triode and the slew current was 6.5 uA. The output mirrors are 1:1 with a wider PMOS mirror and a 15 uA tail.

4.3 Power-down current of 94 nA at ff_hot
   The minimum-length start-up switch leaked through the follower into the VG pull-down. The switch is 1 um long.

4.4 Phase margin of 59.2 deg at ss_cold
   The Miller capacitor was 1.5 pF. It is 2 pF.

4.5 Wake-up of 2.07 us at ss_cold on the extracted core
   The DAC units grew to 16 um2 (26 pF on IR) and the mirror units to 146 um2, and the mirror's gate line IT starts from VDDA after power-down, so the DAC alone pulled IT down for 0.4 us after IR was up. ICAL's own 25 kohm and 10 pF then need 1.15 us to reach 1%. A clamp in the mirror (XMK1, XMK2) dumps IT's charge into IR until IT is a threshold above IR, and is open in power-down. The extracted core wakes in 1.72, 1.81 and 1.55 us at tt, ss_cold and ff_hot.

4.6 Phase margin of 42.2 deg at ss, 1.98 V, -40 C, R low, at the calibrated code
   The first stage's tail copies the untrimmed I_R, 24.4 uA there, so its gm1 and the crossover stayed high while the trim lowered I_REP and the replica's second pole. The 2 pF Miller capacitor's right-half-plane zero took about 12 deg more at the crossover. A 12 kohm res_high_po in series with the capacitor, above 1/gm of the replica at every corner, moves the zero into the left half-plane (47 to 62 deg at the two limiting crossings in the first trial, with the old devices).

4.7 Replica drain 11 to 14 mV off VDSENSE at ss, 1.62 V, 85 C, R low
   The output device XM8 (W/L 8 at 8 uA) sat 0.23 V below VDDA, where it had left saturation, and the NMOS mirror XM6 saw VG against its diode's VGS. Each cost about 3.5% of the output current, about 6 mV of offset. XM8 is now W/L 60 near weak inversion, and cascodes hold each NMOS mirror at its own diode's VGS. The offset there is 1.6 to 1.8 mV.

4.8 Larger mirror devices for offset cost 5 to 10 deg of margin
   NMOS loads of 36 um2 and a PMOS mirror of 60 um2 put poles on NB and NC near 45 and 17 MHz, and the margin at ss, 1.98 V, -40 C, R low fell from 62 to 52 deg. A larger input pair (160 um2) with Cc at 3.2 pF lowers the mirrors' share of the offset and keeps the least margin over the crossings near 60 deg.

4.9 100 samples with up to 9.8 mV of offset at ss, 1.62 V, 85 C, R low
   With an 80 um2 input pair and the PMOS mirror at L = 1 um, the replica's drain sat 2.6 mV off on average with a 2.3 mV sigma. With the 160 um2 pair and the PMOS mirror at 90/1.5 the 100 samples read 1.75 mV on average, 1.72 mV sigma and 7.0 mV at most.

4.10 No unity crossing at midscale with a slow replica
   At ss, 1.62 V, 85 C, R low one sample of 100 needs more VG than the supply gives at the midscale code (147 uA before the trim), so its loop gain never reaches unity and the margin measure found nothing. The ota bench prints 180 deg at 0 MHz for such a loop, which the unity-gain row fails at the calibrated code.

4.11 Wake-up of 1.97 us at ss_cold after the loop's redesign
   The larger Miller capacitor and input pair slowed the slew of VG after power-down, and the LNA current settled in 1.97 us against 2 us. The start-up follower XMSF is 4/0.5 instead of 1/1, so it lifts VG further before the loop takes over, and the wake-up takes 1.93 us. It is off in regulation, since VG stays above the replica's drain.

4.12 IOUT1 to IOUT4 settled in 1.48 us after 40 us of power-down at ss_cold
   Grounding VG at power-down pulls the replica's drain below VSSA through XCC, so after a short power-down the start-up follower could not lift VG until I_REP had charged that node, and the LNA settled in 1.86 us. Its late slew disturbed the mirror's gate line through the replica units and held IOUT1 to IOUT4 3% high until 1.48 us. XMPU holds the replica's drain at VDDA in power-down, and the outputs settled in 0.85 us.

5. Benches
==========

5.1 LNA current 10% off at ss_cold and ff_hot
   The bench LNA was one device of 32 fingers (nf), and the kit scales its threshold corner shift with the width of one device, so the LNA no longer matched the replica's single finger. The LNA is now the unit finger repeated with mult and m.

5.2 VDSENSE below its range
   A cascode as wide as the LNA put the LNA's drain at 0.16 V at ss_cold. The cascode fingers are 10 um wide, which puts VDSENSE at 0.41 to 0.58 V.

5.3 Phase margin read through a positive loop
   The LNA's drain returns to the first stage through VDSENSE. With the loop broken at SENSE alone, that path made the reading meaningless. The ota bench breaks both inputs.

5.4 Trim search lost its decisions
   In ngspice's control language ``>`` is a redirection, and each transient starts a plot of its own, so the first comparison wrote a file and the measures were gone by the end. The search compares with ``gt``, and each measure is read from the log where it was made.

5.5 Comparator offset measure found nothing at tt
   The set-reset latch powers up in either state, so CMP rose before the first strobe and the offset measure took that edge, or none. The measure now waits until the ramp starts, 1 us after the first strobe.

5.6 Replica drain nodes lost their names after extraction
   The six I_REP units of the mirror are interchangeable, so LVS named their drain nodes after layout coordinates and the mirror bench's probes of XR1 to XR6 failed. The drain buses carry text labels, and the extracted netlist keeps the names.

5.7 Comparator bench at 2 minutes a sample
   With the comparator biased inside the whole chain, each of its 30 mismatch samples simulated the extracted DAC's 3.4 pF of wiring and its 188 dummy fingers for 11.5 us. The bench now biases the comparator from the reference alone, with diodes as the reference's other loads, and a sample takes about 15 s.

5.8 Bench LNA's drain under 0.45 V at ss_cold
   With its cascode gate at 1.25 V the LNA's drain sat at 0.42 V at ss, 1.62 V, -40 C, where the finger at J_opt is in triode. The cascode gate is 1.33 V, which puts the drain at 0.47 to 0.65 V over the crossings.

5.9 Loop counters lost between analyses in the ota bench
   Vectors made with ``let`` belong to the plot of the last analysis, so the level and pass counters and the operating-point figures vanished at the next ``op`` or ``ac`` and the bench stopped. The counters and the stepped cascode gate are ``set`` variables, and each figure is printed from the plot that made it.

5.10 KLU stalled the cold-boot decks
   With ``.options klu`` the 38 us clean boot of the PD pulse bench was still running after 12.5 minutes, where the default solver takes 84 s, and the DAC's sweep slowed at ss_cold. KLU is used only in the model bench's operating-point decks, where its figures matched the default solver's to every printed digit (the trim decks left it, note 5.11).

5.11 Trim samples hung in the transient operating point
   After the reference gained XMSA, the trim bench's operating point for one trial of ss_cold sample 1 failed gmin and source stepping with gmin steps of 100 and KLU, although XMSA is off while PD is low. ngspice then fell back to a transient operating point, which had not finished after 30 minutes, so the CI run lost trim_error and trim_outputs at that sample. Steps of 1000 with KLU cured that sample but hung the same way at tt sample 13. Without KLU, steps of 100 converged on both samples with no failed step and gave the same decisions and output, so the trim decks now use the default solver.

6. Logic
========

6.1 Digital nets named as analog ports
   ngspice ignores case, so digital nets named clk, pd and b0 were the analog ports CLK, PD and B0 themselves, and DONE never rose. The digital nets carry a d\_ prefix.

6.2 Reset missed at time zero
   Verilator sees no falling edge on an RST_N that is low from the start, so the code read 000000 until the first clock edge. The library is built with ``--x-initial-edge``.

7. Layout
=========

7.1 Device reached VDDA only through the well
   Two n-taps joined only through the n-well left a low-Vt device's body on a net that LVS refused. VDDA runs on met2 through every n-tap.

7.2 met2 spacing at a port pad
   A 0.6 um met2 pad beside a bus at 0.5 um pitch broke met2 spacing. The port keeps its met2 as wide as the bus and grows only the met3.

7.3 Widened gate heads against a neighbouring endcap (poly.2)
   A short finger's widened head came within 0.21 um of the next finger's endcap. When any head on a side is widened, every head on that side moves out to clear it.

7.4 Head necks across a finger group (poly.4, poly.8, met2.1)
   One neck was drawn across a whole group of fingers. Each finger now runs to its own side's contact row, and the head bar sits clear of the diffusion.

7.5 Contact cuts missing under bottom heads
   The cut array was given an upside-down box for heads below a row and drew no cuts. The cut function sorts its coordinates.

7.6 Reference row narrowed out of its port and n-tap
   With the PMOS fingers at 5 by 2 um the row no longer reached the VDDI trunk at x = 5 um, the IR port or the island's VDDA trunk, and LVS found VDDI and the island's n-well floating. The trunk and the port now sit on the row, and the row's n-tap runs on to the island's trunk. Its drain trunks clashed with the channel trunks at most offsets of the row, so the row's position is a constant chosen clear of them.

7.7 Booster nets shorted to VDDA through spilled stripes
   Rows of 0.42 um fingers spill their buses below the diffusion, and the met1 stripes reached the n-tap under the booster's inverter. LVS found SN and BG on VDDA. The inverter and pull-up are 1 um wide, which holds their buses over the diffusion.


8. Model
========

8.1 Model one code below the transistors at ss_cold
   The model first took I_T from the DAC with its output held at VDDA - 1.2 V, and ICAL's ratio from a mirror fed by a bench source. At ss_cold the comparator's threshold lies 0.15 LSB above code 45, and the model returned 44. The model bench now runs the trim path in place (reference, DAC and mirror, with ammeters on I_R, I_T and ICAL), and the codes agree at every corner.

8.2 Mirror off in the model's output deck
   The ammeter on the reference's IBMIR output read a sink as negative, so the bench source that copies it pushed current into the cascode bias line, and the operating point found every mirror off. The ammeter now reads a sink as positive, and a bias that does not sink fails the bench.

8.3 Offset search stuck at the end of its range
   ngspice's ``reset`` restores every source that ``alter`` changed, so each trial of the comparator offset search saw the same input and the search walked to its end. The trials run without ``reset``.

8.4 Offset decisions moved by the strobe time and the solver
   A strobe at 5 ns, or KLU in the transient decks, moved decisions within 0.1 mV of a trip point by one grid step. The strobe stays at 20 ns, and KLU is used for operating points only.


9. Mirror
=========

9.1 Gate line precharged by charge sharing
   The wake-up of ICAL at ss_cold waits for the mirror's gate line IT to slew from VDDA to its level on the DAC's current alone. A 5 pF capacitor charged to VDDA in power-down and shared onto IR at wake-up cut ICAL's settling at ss_cold from 1.92 to 1.83 us, but at ff_hot IR overshot and IOUT1 to IOUT4 overshot by 15.5%. A 6 pF capacitor grounded in power-down and shared onto IT slowed ss_cold to 2.09 us, because it stays on the gate line. Neither was kept (experiments on the extracted netlist, wake bench).

9.2 Booster without a current limit
   A booster that sank IT through a switch alone, until a quarter-size copy of a unit carried I_R / 20, cut ICAL's settling at ss_cold to 1.50 us but overshot IOUT1 to IOUT4 by 37% at ff_hot, where the switch is strong and the comparison node slow. The booster now sinks through XBL, whose gate sits on IR, so its current follows I_R at every corner, and the comparison is I_R / 10 against a copy that settles at I_T / 4. ICAL settled in 1.76 us at ss_cold and the outputs overshot by 3.2% at most (wake bench, extracted core, with the comparator's earlier input pair).

9.3 Wake-up of 1.84 us at fs, 1.62 V, -40 C, R high
   With the booster in place ICAL still settled in 1.80 to 1.84 us at six of the 40 crossings, all at 1.62 V with R high, where I_R is least and every slew current of the chain follows it (sweep of the corner crossings, extracted core). A booster at W/L 45 instead of 27 gave 1.79 us at ss_cold (against 1.76) and 1.81 us at fs, 1.62 V, -40 C, R high, with 3.4% of overshoot on IOUT1 to IOUT4, so it was not kept. What remains is the reference's restart and the approach of IR to its level, where the DAC's current is exponential in IR at -40 C, ahead of the 1.15 us of the board pole.

9.4 ICAL's current waits half a microsecond for IR at ss_cold
   In the wake bench at ss_cold ICAL's unit carried almost nothing until 0.5 us after PD fell: IT sat near 1.44 V until IR passed the DAC's threshold at about 0.4 us, and only then did the booster and the DAC pull it down (probes of IR, IT, SN and BG on the extracted core). The clamp XMK1, which dumps IT's charge into IR while IT is a threshold above it, was 1 um wide and moved little charge. At 8 um (two fingers of 4 um, XMK2 beside it at the same size) IT falls and IR rises sooner: ICAL settled in 1.73 us at ss_cold against 1.82 us, 1.48 us at ff_hot against 1.59 us, and 1.75 us at fs, 1.62 V, -40 C, R high against 1.84 us, with IOUT1 to IOUT4 overshooting by 3.7% at most (signoff sim of the wake bench, extracted core). Widths of 4, 10 and 20 um gave 1.75, 1.72 and 1.71 us at ss_cold; the LNA current's overshoot at ff_hot rose from 5.4% to 8.2% at 8 um and to 8.6% at 20 um.
