=====================
seabias design review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work, by hand calculation with concrete failing cases. A second reading of the plan added the cases G1 to G3. The table below gives each finding, its severity, the fix or the reason for none, and the bench that covers it. Every run named here was made with ``signoff sim`` on the schematic.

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
     - ota bench at tt, ss_cold and ff_hot with VDSENSE at 0.3 V, at the LNA's own level and at VDDA - 0.95 V (worst 60.5 deg at ss_cold). wake bench from VG = 0 at all three corners. Both exist.
   * - R2
     - The bench LNA fed from VDDA put over 1 mA into active_ua and its leakage into pd_na.
     - high
     - The LNA has its own bench supply, and the supply bench measures the IP's VDDA source only.
     - supply bench with the LNA doubled (rows active_current_double_lna and powerdown_current_double_lna): 227.15 against 227.16 uA at tt, 2.18 against 2.15 nA at ff_hot; the 0.03 nA difference was not traced. Exists.
   * - R3
     - A search that keeps the largest code below target truncates, so the error reaches a whole LSB (1.9% at ff_hot), and SAT at code 0 was ambiguous.
     - high
     - A half-unit DAC cell, off during the search and on after DONE; SAT from a final check at the chosen code.
     - calibrate and trim benches with HALF. trim_half bench at tt, threshold 0.3 and 0.7 LSB above codes 3 and 60: the search returns the code c in all four cases and the output lies 0.17 LSB above or 0.23 LSB below the threshold. Exists.
   * - R4
     - A replica of one or two minimum-length fingers has a threshold sigma of 10 to 55 mV, so the LNA current's sigma is 10 to 30%.
     - high
     - The unit finger is fixed by the density bench, I_REP is six 20 uA units (120 uA), and the LNA current's sigma is reported.
     - trim bench, lna_error_pct over 16 samples: sigma 7.8% (tt), 8.0% (ss_cold), 7.9% (ff_hot). Exists.
   * - R5
     - A PD pulse between clock edges in the MSB trial was missed, and a wrong code latched with DONE high.
     - high
     - RST_N asserts asynchronously and releases through two flip-flops, PD sets a restart flag asynchronously before DONE, and every restart repeats the 8-cycle wait.
     - calibrate_pd bench at tt, 0.3 us pulse at 13.7 us: code 32 as in the clean boot, DONE after 42 cycles. Exists. The sweep of the pulse over every cycle and the Icarus reset test with CLK stopped belong to the logic bench, not built yet.
   * - R6
     - A PTAT/R reference drifts +15% at 85 C and -8% at 0 C after calibration at 27 C.
     - medium
     - A CTAT term (VGS/R on a second res_high_po) summed into I_R.
     - reference bench: drift from 0 to 85 C within 0.3% at all three corners, spread of I_R 1.32:1. Exists. The model's drift row is not built yet.
   * - R7
     - A low-Vt PMOS pair at VDSENSE = 0.9 V leaves under 0.1 V across its tail at ss_cold.
     - medium
     - VDSENSE runs from 0.3 V to VDDA - 0.95 V, proven at ss_cold.
     - ota bench at ss_cold with VDSENSE at 0.30 and 0.67 V. Exists.
   * - R8
     - Sampled calibration transients at every corner overrun the 30-minute CI budget.
     - medium
     - Sampled trim rows come from the DC trim search, the d_cosim calibration runs once at each corner, active current from a short transient.
     - the timed CI runs recorded in the README: 194 s and 253 s on 8 cores. Exists.
   * - R9
     - A low-Vt comparator pair needs 386 um2 per device for 1 mV sigma, against 69 um2 for a standard pfet_01v8.
     - low
     - Not taken. At ss_cold a standard pfet_01v8 needs about 1.1 V of source-gate voltage, which leaves nothing across the tail with the inputs at 0.5 V and 1.62 V. The pair is low-Vt at 200 um2 each, and the tail and bias stay standard devices.
     - comparator bench: tail headroom 0.217 V at ss_cold (row comparator_headroom, at least 0.15 V), offset sigma 1.54 mV over 30 samples at tt. Exists.
   * - R10
     - A 2 MHz crossover at 45 deg settles to 1% in 0.75 us, not 0.4 us.
     - low
     - The loop is designed for 60 deg.
     - ota bench (at least 60.5 deg) and wake bench at every corner. Exists.
   * - G1
     - After a long power-down at ss_cold the LNA's drain drifts to about 1 V through its cascode and I_REP pulls the replica drain to VDDA, so a PMOS first stage has no current left to raise VG.
     - high
     - An nfet_01v8_lvt source follower from the replica drain to VG, behind a PD switch, charges VG while the drain is far above it and is off in regulation.
     - wake bench after 40 us of power-down, LNA drain at 1.01 V (tt), 0.85 V (ss_cold) and 1.12 V (ff_hot) when PD falls (row wake_drain_drift). Exists.
   * - G2
     - A settling time taken on VG, or against the final value of the same wake-up, passes while the LNA current is several percent off or zero.
     - high
     - settle_us is taken on the LNA drain current, ICAL and IOUT1 to IOUT4, each against its settled value before power-down at the same code. A signal still outside its band at the end of the record reads as the whole record.
     - wake bench and tests/test_post.py (a wake-up to a level 5% off never settles). Exists.
   * - G3
     - I_REP was 20 uA in the mirror but up to 120 uA in the OTA, and a target of (N/M) times the actual I_REP hides a wrong density.
     - high
     - I_REP is six 20 uA units everywhere, and the LNA target is N W_f J_opt = 1.927 mA with J_opt from the density bench.
     - calibrate bench, bias_error_pct against that target. Exists.

2. Open points
==============

The round-to-nearest case of R3 was expected to return codes c and c + 1 for thresholds 0.3 and 0.7 LSB above c. The search as planned keeps the largest code below the threshold and lets HALF round the output, so it returns c in both cases with the output within half an LSB. The trim_half rows judge that residual.
