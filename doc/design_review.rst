=====================
seabias design review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work, by hand calculation with concrete failing cases. A second reading of the plan added the cases G1 to G3, and reviews of the first cut, of the revised plan and of the model, logic and density work added R11 to R30. A review of the extracted core added R31 to R35, and a review with planted slips and the sweep of the crossings added R40 to R46. A review of the wake-up after short power-downs added R47. The table below gives each finding, its severity, the fix or the reason for none, and the bench that covers it. Unless a row says otherwise, its figures come from `signoff run signoff/seabias.toml` with the reference, the DAC and the mirror extracted from their layouts and the comparator and OTA as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica, a common-source stage of gain 10 to 30, inside a separate two-stage loop needs 30 to 180 pF of Miller capacitance, so VG slews for 2 to 12 us on wake-up, or oscillates with a practical 5 pF.
     - high
     - The replica is the OTA's second stage, with a 2 pF Miller capacitor from its drain to VG.
     - ota bench in the whole chain at the calibrated code with VDSENSE at 0.45 V, at the LNA's own level and at VDDA - 0.95 V: least 69.5 deg at the CI corners and 61.0 deg at the two limiting crossings (R44). wake bench from VG = 0 at all three corners.
   * - R2
     - The bench LNA fed from VDDA put over 1 mA into active_ua and its leakage into pd_na.
     - high
     - The LNA has its own bench supply, and the supply bench measures the IP's VDDA source only.
     - supply bench with the LNA doubled (rows active_current_double_lna and powerdown_current_double_lna): 237.04 against 237.04 uA at tt, 3.26 against 3.24 nA at ff_hot; the 0.03 nA difference was not traced.
   * - R3
     - A search that keeps the largest code below target truncates, so the error reaches a whole LSB (1.9% at ff_hot), and SAT at code 0 was ambiguous.
     - high
     - A half-unit DAC cell, off during the search and on after DONE; SAT from a final check at the chosen code.
     - calibrate and trim benches with HALF. trim_half bench at tt, threshold 0.3 and 0.7 LSB above codes 3 and 60: the search returns the code c in all four cases and the output lies 0.18 LSB above or 0.22 LSB below the threshold.
   * - R4
     - A replica of one or two minimum-length fingers has a threshold sigma of 10 to 55 mV, so the LNA current's sigma is 10 to 30%.
     - high
     - The unit finger is fixed by the density bench, I_REP is six 20 uA units (120 uA), and the LNA current's sigma is reported.
     - trim bench, lna_error_pct over 16 samples: sigma 11.4% (tt), 11.8% (ss_cold), 11.6% (ff_hot).
   * - R5
     - A PD pulse between clock edges in the MSB trial was missed, and a wrong code latched with DONE high.
     - high
     - RST_N asserts asynchronously and releases through two flip-flops, PD sets a restart flag asynchronously before DONE, and every restart repeats the 8-cycle wait.
     - calibrate_pd bench at every corner, 0.3 us pulse at 13.7 us: codes 29, 43 and 16 as in the clean boots (R47). sar_bench sweeps the pulse over every cycle, and the Icarus reset test runs with CLK stopped.
   * - R6
     - A PTAT/R reference drifts +15% at 85 C and -8% at 0 C after calibration at 27 C.
     - medium
     - A CTAT term (VGS/R on a second res_high_po) summed into I_R.
     - reference bench on the extracted reference: drift from 0 to 85 C within 0.8% peak to peak at all three corners, spread of I_R 1.32:1. The model's drift row is not built yet.
   * - R7
     - A low-Vt PMOS pair at VDSENSE = 0.9 V leaves under 0.1 V across its tail at ss_cold.
     - medium
     - VDSENSE runs from 0.3 V to VDDA - 0.95 V, proven at ss_cold.
     - ota bench at ss_cold with VDSENSE at 0.30 and 0.67 V.
   * - R8
     - Sampled calibration transients at every corner overrun the 30-minute CI budget.
     - medium
     - Sampled trim rows come from the DC trim search, the d_cosim calibration runs once at each corner, active current from a short transient.
     - the timed CI run recorded in the README: 1267 s on 8 cores, against 1,800 s.
   * - R9
     - A low-Vt comparator pair needs 386 um2 per device for 1 mV sigma, against 69 um2 for a standard pfet_01v8.
     - low
     - Not taken. At ss_cold a standard pfet_01v8 needs about 1.1 V of source-gate voltage, which leaves nothing across the tail with the inputs at 0.5 V and 1.62 V. The pair is low-Vt at 200 um2 each, and the tail and bias stay standard devices.
     - comparator bench biased from the reference: tail headroom 0.228 V at ss_cold (row comparator_headroom, at least 0.15 V), offset sigma 1.30 mV over 30 samples at tt.
   * - R10
     - A 2 MHz crossover at 45 deg settles to 1% in 0.75 us, not 0.4 us.
     - low
     - The loop is designed for 60 deg.
     - ota bench (at least 52.9 deg with 0.45 um fingers) and wake bench at every corner.
   * - G1
     - After a long power-down at ss_cold the LNA's drain drifts to about 1 V through its cascode and I_REP pulls the replica drain to VDDA, so a PMOS first stage has no current left to raise VG.
     - high
     - An nfet_01v8_lvt source follower from the replica drain to VG, behind a PD switch, charges VG while the drain is far above it and is off in regulation.
     - wake bench after 40 us of power-down, LNA drain at 1.01 V (tt), 0.85 V (ss_cold) and 1.12 V (ff_hot) when PD falls (row wake_drain_drift).
   * - G2
     - A settling time taken on VG, or against the final value of the same wake-up, passes while the LNA current is several percent off or zero.
     - high
     - settle_us is taken on the LNA drain current, ICAL and IOUT1 to IOUT4, each against its settled value before power-down at the same code. A signal still outside its band at the end of the record reads as the whole record.
     - wake bench and tests/test_post.py (a wake-up to a level 5% off never settles).
   * - G3
     - I_REP was 20 uA in the mirror but up to 120 uA in the OTA, and a target of (N/M) times the actual I_REP hides a wrong density.
     - high
     - I_REP is six 20 uA units everywhere, and the LNA target is N W_f J_opt with J_opt from the density bench (1.908 mA with 0.45 um fingers).
     - calibrate bench, bias_error_pct against that target.
   * - R11
     - The mirror's lower devices had 0.136 V of VSD against a VDSAT of 0.144 V at ss_cold, and ICAL (at 0.5 V) and IOUT (near 0.9 V) differed by 0.43%.
     - high
     - The cascode bias diode XMB1 is w=4 l=4, which lifts the lower devices' VSD.
     - mirror bench, rows mirror_saturation (0.078 V at ss_cold, at least 0.05 V) and mirror_ical_systematic (0.059% at ss_cold, within 0.2%).
   * - R12
     - The reference delivered 10 uA against the specification's nominal 20 uA, with a DAC gain of 2.
     - medium
     - The reference's output copy is eight units (I_R = 20 uA at tt), and the DAC's input diode is 80 units for a midscale gain of 1.
     - reference bench: 19.98 uA at tt on the extracted reference. Trim range in the README: at least 15% to spare at each end of the DAC's window.
   * - R13
     - The density sweep has no physical minimum, since the kit model has no gate resistance or induced gate noise.
     - high
     - Each finger's gate resistance (poly at 48.2 ohm per square over W_f / 3L squares, plus one poly contact head of 145.3 ohm) is a resistor in series with the gate, with its thermal noise. At the old 0.79 um finger it moved J_opt from 76.2 to 148.1 uA/um. J_opt now grows with the finger's width, and the replica's 60 uA a finger meets it at W_f = 0.45 um, so the replica and the bench LNA were resized to 0.45 um fingers (N = 32, M = 2). The kit's nfet_01v8 runs in ngspice's BSIM4 4.5 code, which has no induced gate noise, so none is included.
     - density bench at tt on the schematic: J_opt = 132.5 uA/um at W_f = 0.45 um, where the replica runs at 133.3 uA/um, and 68.0 uA/um with drain noise alone. Every other figure was run again at the new width (R27).
   * - R14
     - The delivered outputs after trim were never judged with mismatch, and about 60% of parts had the LNA current more than 4% off.
     - high
     - The trim bench prints IOUT1 to IOUT4 at its final code and the share of samples with the LNA current more than 4% and 10% off.
     - trim bench, row trim_outputs: -2.01% to 1.77% over 16 samples at every corner. Shares of 63 to 81% (4%) and 44% (10%) reported.
   * - R15
     - The DAC's major-carry step had a 3-sigma of 0.83% and the comparator's offset a 3-sigma of 0.93%, about 3.2% in all against 4%.
     - medium
     - DAC units of 16 um2 (w=2 l=8), four times the former area.
     - dac bench (rows dac_step_error and dac_window) and signoff/seabias_dac.toml on the extracted DAC: -0.28 to 0.22 LSB over 16 samples at every corner.
   * - R16
     - No row showed that the reference's CTAT loop is stable.
     - medium
     - A row on that loop's phase margin. Probed in place, the schematic gave 43.4 deg at ff_hot, so a 0.2 pF MOS capacitor on Y (XCY) was added.
     - refloop bench, row reference_loop_margin: 65.4, 68.3 and 64.0 deg at tt, ss_cold and ff_hot on the extracted reference.
   * - R17
     - The ota and comparator benches used ideal sources for the mirror and for the blocks' bias.
     - medium
     - The ota and refloop benches break their loops inside the whole chain (benches/chain_rig.sp), and the comparator is biased from the reference.
     - ota, refloop and comparator benches.
   * - R18
     - With the OTA's VG pull-down removed the LNA drew 1.24 mA in power-down and every row passed.
     - high
     - Rows on VG while PD is high, on the code before and after power-down, and on latch clock edges while PD is high with STROBE pulsing.
     - powerdown bench (VG at most 0.08 mV, no latch clock edge, ten edges while awake) and wake bench (code retained) at every corner.
   * - R19
     - A DAC bit of the wrong weight passed every row.
     - high
     - Rows on the DAC's largest step error and on its window, I_T(63) over I_T(0).
     - dac bench: window 2.31 at every corner, step error within 0.28 LSB.
   * - R20
     - No row read SAT.
     - medium
     - Rows on SAT after every normal calibration, and on DONE and SAT with the precision resistor open and with ICAL shorted to VSSA.
     - calibrate bench (SAT 0) and saturation bench (DONE and SAT 1 in both cases) at every corner.
   * - R21
     - The missing-vpre case of the trim parser's test removed a string that is not in the log.
     - low
     - The case removes the vpre line itself.
     - tests/test_trim.py.
   * - R22
     - A tap ring alone fails the latch-up rules over the DAC array and the mirror row.
     - high
     - Eight VSSA tap columns 18 um apart in the DAC array, symmetric about its centre, and n-taps above and below the mirror's unit row.
     - DRC of each analog configuration: no error in either deck.
   * - R23
     - The 4 um2 DAC unit could not hold the major-carry step within half an LSB at 3 sigma.
     - medium
     - Units of 16 um2. The IR line then carries about 26 pF.
     - dac bench, and the wake-up row on the extracted core: 1.81 us at ss_cold once the mirror got its wake-up clamp (seabias design failures, 4.5), and 1.93 us with 0.45 um fingers (R27).
   * - R24
     - The mirror's 80 um2 units measured 0.79% at tt and 0.96% at ss_cold against the plan's 0.75%.
     - medium
     - Units of 146 um2, two fingers of 27 by 2.7 um each.
     - signoff/seabias_mirror.toml on the extracted mirror: 0.70%, 0.81% and 0.64% over 30 samples. The 0.75% target at ss_cold is not reached in every 30-sample run (0.74 to 0.88%); the limit is 1.5%.
   * - R25
     - The CTAT loop's break would vanish once the reference is extracted.
     - medium
     - X and MNA's gate (XG) are two ports of seabias_ref, joined in seabias_core.
     - refloop bench on the extracted reference.
   * - R26
     - The half cell cannot sit at the centre of the DAC array.
     - low
     - Bit 0 at the centre site, the half cell's two devices either side of it.
     - dac bench and LVS of seabias_dac.

   * - R27
     - At 0.45 um the replica runs at 133 uA/um, so VG sits near 1.2 V at tt and 1.29 V at ss_cold, and the gate line has further to slew on wake-up.
     - medium
     - None needed so far. The loop keeps its margin and the wake-up stays inside 2 us, with the least margin at ss_cold.
     - ota bench: worst 52.9 deg at ss_cold, against 60.9 deg with 0.79 um fingers. wake bench: 1.70, 1.93 and 1.55 us at tt, ss_cold and ff_hot, against 1.72, 1.81 and 1.55 us.
   * - R28
     - With the model, the flow and the planted faults added, CI took 32 minutes against its 30-minute aim. The comparator fault alone reran 48 trim samples for 12 minutes, and the DAC's step error and the comparator's offset sigma were each measured twice.
     - medium
     - The DAC's step error is judged in signoff/seabias_dac.toml alone, the comparator's offset sigma comes from the model bench's 24 instances, the benches that make one long run have their rows first, and the comparator fault is caught by the model's output yield.
     - CI time in the README.
   * - R29
     - The final check compares the code with HALF on, so SAT is set for a target below 0.5 LSB as well as below code 0.
     - low
     - None. The DAC's reach with HALF on runs from 0.5 to 63.5 LSB, and SAT marks a target outside it.
     - sar_bench, groups code and sat.
   * - R30
     - The restart flag's raw copy was tested in the check and in the strobe, where the synchronised copy is always set with it, so the terms did nothing.
     - low
     - The redundant terms are removed.
     - sar_bench (restart group) and the calibrate_pd bench.
   * - R31
     - The wake bench's 40 us of power-down left the floating VDDI and the gate lines tied to it warm. From the operating point with PD high, ICAL settled in 2.02 us at ss_cold and IOUT1 to IOUT4 overshot by 17.5% at ff_hot, because the sum line VS restarted from wherever leakage had left it. After 40 us of power-down the LNA then settled in 1.86 us and the outputs in 1.48 us at ss_cold, because the replica's drain started below VSSA.
     - high
     - PD grounds VP and VS, so every wake-up starts from one state. The reference's PMOS units have a quarter of their gate area at the same W/L. A booster on the mirror's gate line sinks about twice I_R until a small copy of a unit carries I_R / 10. The OTA holds the replica's drain at VDDA in power-down. The mirror's wake-up clamp, which passes the gate line's charge into the DAC's gate line while the reference starts, is 8 um wide instead of 1 um (failure note 9.4). The attempts that were not kept are in the failure notes (reference 1.8, OTA 4.12, mirror 9.1 to 9.3).
     - wake bench from the operating point with PD high at the calibrated code (row wake_settling), wake_short after 40 us of power-down (row wake_short_settling), and the rows wake_outputs_settling, wake_outputs_overshoot and their wake_short twins at the CI corners: ICAL 1.60, 1.73 and 1.48 us from the sleep state at tt, ss_cold and ff_hot (1.61, 1.74 and 1.48 us after 40 us of power-down), IOUT1 to IOUT4 0.95 us at most with 3.75% of overshoot at most (CI run on commit eaf023f). With the comparator gated after DONE, the CI run on commit bfaf547 read 1.55, 1.69 and 1.41 us (1.55, 1.71 and 1.41 us after 40 us of power-down). The design target of 1.8 us is met at every crossing (1.75 us at worst from the sleep state, 1.76 us after 40 us of power-down, seabias corner crossings, sweep on commit 26b0839).
   * - R32
     - With its input pair at 200 um2 each, the comparator's offset sigma read 1.38 to 1.41 mV on the model bench against the 1 mV budget.
     - medium
     - The pair is 450 um2 each at the same W/L (w=60, l=7.5). That alone left 1.13 to 1.17 mV, because the latch's inputs added about 0.8 mV, so they grew from 2 to 8 um2.
     - model bench, row comparator_offset_sigma at 1 mV: 0.94, 0.96 and 0.94 mV at tt, ss_cold and ff_hot. comparator bench, row comparator_headroom: 0.22 V at ss_cold.
   * - R33
     - The DAC's bench held its output at VDDA - 1.2 V, the mirror input's level at tt, at every corner.
     - medium
     - The DAC drives the real mirror input, biased by the reference as in the chain. Its output then sits at 0.30 to 0.37 V at ss_cold and 0.82 to 0.91 V at ff_hot.
     - dac bench, rows dac_window (whole chain) and dac_step_error (seabias_dac, 16 samples): the window read 2.303, 2.302 and 2.304 against 2.312 at all three corners before.
   * - R34
     - The mirror's rows ran at midscale, so at ss_cold they judged 17.6 uA where the part runs 20 uA.
     - medium
     - The mirror bench finds the calibrated code in the same bench (benches/search.sp) and takes its figures from an operating point there.
     - mirror bench, rows mirror_saturation, mirror_ical_systematic and output_mismatch: 60.7 mV of margin at ss_cold at code 45 against 78.1 mV at midscale, 10.7 mV above its limit.
   * - R35
     - ip/seabias_ref.sp called the bias copies I_R / 2 and MN1's branch 5 uA.
     - low
     - The comments give I_R / 4 (5 uA) and 2 uA.
     - reading of the file.
   * - R37
     - The ICALEN-low mode had no row that a broken switch fails. A switch gated by ICALEN alone turns ICAL off during the search, which then ends at code 63 with SAT high, and the supply row, which subtracts ICAL's own current, reads the same with ICAL on or off.
     - medium
     - ICAL's switch follows ICALEN or not DONE (the logic's ICAL_ON). The recalibrate bench boots with ICALEN low and restarts the search by RST_N with ICALEN high, and its rows hold the code and SAT of both searches equal at every corner, ICAL's pin current after DONE under 10 nA, the raw VDDA current 18 to 22 uA lower, and ICAL's pin at 19 to 21 uA just before DONE. The planted fault ical_switch_icalen_only gates the switch by ICALEN alone.
     - recalibrate bench: codes 29, 43 and 16 in both searches at tt, ss_cold and ff_hot, ICAL's pin under 0.3 nA after DONE, 19.9 to 20.0 uA of VDDA saved. With the fault ICAL reads 0 uA before DONE, the ICALEN-low search ends at code 63 with SAT high against 29, and icalen_low_search_ical fails (``signoff run --only faults`` on commit e3ac4c1's code).
   * - R40
     - The Miller capacitor did not set the loop's margin. At a tenth of its area every row passed (54.3 against 52.9 deg at ss_cold), and its comment claimed 60 deg.
     - medium
     - The compensation is sized from the loop's poles and zeros (seabias gate-line loop, section 4), and the row ota_unity_gain holds the crossover in the band of 1.5 to 7.5 MHz that the analysis gives. The planted fault ota_miller_tenth draws the capacitor at a tenth of its area.
     - ota bench. With the fault the crossover reads 8.5 to 10.9 MHz and the margin 25 to 31 deg at the CI corners, and ota_unity_gain fails.
   * - R41
     - Two sites of the DAC array exchanged so that bit 0 left the centre still passed LVS and every row, because the netlist is unchanged and the kit's mismatch has no gradient.
     - medium
     - layout/arrangement.py reads the drawn GDS of the reference, the DAC and the mirror and checks them against their schematics: every DAC group's centroid and point symmetry, bit 0 at the centre site with the half cell either side, one unit shape and the ring of dummies; the mirror's row order, input block, cascode order and end dummies; the reference's 3 x 3 array with MN1 at the centre, its PMOS row with dummies and its strips. The planted case dac_bit0_off_centre moves bit 0 to site (1, -1).
     - tests/test_arrangement.py (``make pytest``): every centroid within 1e-13 um of the centre on the drawn GDS. With the planted case bit 0 reads 18.47 um off centre and the check fails, while LVS of seabias_dac still matches (230 devices).
   * - R42
     - VDSENSE at 0.30 V put the LNA's finger in triode, and at ss, 1.62 V, 85 C, R low the loop's gain fell to -1 dB with the replica's drain 40 to 160 mV off, while VG reached 1.46 V and the output device left saturation. At the top of VDSENSE the margin was under 55 deg at 19 of 40 crossings.
     - high
     - VDSENSE runs from 0.45 V to VDDA - 0.95 V, and the bench LNA's cascode gate is 1.33 V, so its drain sits at 0.47 to 0.65 V. The output device is W/L 60 near weak inversion, and the compensation has a nulling resistor.
     - ota bench at every crossing (seabias corner crossings) and the row ota_lna_drain.
   * - R43
     - At ss, 1.62 V, 85 C the replica needs about 1.39 V of VG, and its mismatch spreads that need by about 40 mV sigma, so a slow replica pushed the output device into triode.
     - high
     - XM8 keeps 0.96 of its current at 0.13 V below VDDA. The ota bench reports the least VDDA - VG and the offset over 16 fixed-seed samples at that crossing.
     - 100 fixed-seed samples at ss, 1.62 V, 85 C, R low (``make loop-samples``): VDDA - VG 0.102 V at least, the replica's drain -1.8 to 7.0 mV off VDSENSE at 0.45 V.
   * - R44
     - The first stage's tail copies the untrimmed I_R while I_REP is trimmed, so at the calibrated code the margin at the top of VDSENSE fell to 42.2 deg at ss, 1.98 V, -40 C, R low.
     - high
     - A 12 kohm nulling resistor above 1/gm of the replica at every corner, Cc of 3.2 pF, and the loop judged at the calibrated code and, for stability, at midscale.
     - ota bench at the CI corners and the two limiting crossings (signoff/seabias_loop.toml), rows ota_margin_calibrated and ota_margin_midscale.
   * - R45
     - The two crossings that limit the loop were not corners that CI runs.
     - medium
     - signoff/seabias_loop.toml runs the ota bench alone at ss, 1.62 V, 85 C and ss, 1.98 V, -40 C, both with R and C low, with the loop's rows.
     - CI, every landing.
   * - R46
     - A loop that has lost its gain crosses earlier and reads more margin (80.8 deg at 19.7 dB of gain).
     - medium
     - The replica's drain offset and the loop's DC gain are judged beside the margin at every VDSENSE level. The gain row asks for T of at least 90 times the replica's own gain, which holds the offset within 10 mV for VG up to 0.9 V from the first stage's balance.
     - rows ota_replica_offset and ota_loop_gain.

   * - R47
     - A PD under 2 us left the start-up latch unarmed, so the core crept up from zero for tens of microseconds and a pulsed search mis-trimmed by -67%.
     - high
     - PD arms the latch through XMSA.
     - rows wake_pulse_settling, pd_pulse_code and pd_pulse_trim

2. Open points
==============

The round-to-nearest case of R3 was expected to return codes c and c + 1 for thresholds 0.3 and 0.7 LSB above c. The search as planned keeps the largest code below the threshold and lets HALF round the output, so it returns c in both cases with the output within half an LSB. The trim_half rows judge that residual.

The reference's CTAT loop margin of R16 was first read at 64 to 67 deg through an L and C break at MNA's gate. That break lifts MNA's gate capacitance off X, the loop's second pole, so the refloop bench probes the loop in place with a series voltage and a shunt current instead.
