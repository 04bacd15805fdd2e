======================
seabias gate-line loop
======================

1. Loop
=======

The gate line is a two-stage Miller loop whose second stage is the replica. The first stage (seabias_ota) is a symmetric OTA: a pfet_01v8_lvt input pair on a 15 uA tail copied from I_R, NMOS current-mirror loads with cascodes on their outputs, and a PMOS mirror that sources into VG. VG drives the replica's gate, the 10 pF decoupling at the LNA and, through the 5 kohm choke, the LNA's gate. The replica (two unit fingers) sinks I_REP from the mirror, so its drain is a high-impedance node, and the loop holds that drain at VDSENSE. The Miller capacitor XCC runs from the replica's drain to VG through the resistor XRZ. The LNA's own drain returns to the other input through 50 kohm. That path is positive feedback, but its gain from VG (the LNA's transconductance over its cascode's, about 0.3) is far below the replica's, so the loop gain is

T = A1 (A2 - A_LNA),  A1 = gm1 / g1,  A2 = gm2 / (gds2 + g_IREP)

where gm1 is one input device's transconductance, g1 the output conductance at VG (XM8 beside the cascoded XM6), gm2 and gds2 those of the replica, and g_IREP the mirror's output conductance. The ota bench breaks the loop at both inputs, in the whole chain, and takes T from the difference of the replica's drain and the LNA's drain.

The figures in this section come from the operating point and .ac of the ota bench's deck (schematic OTA and comparator, extracted reference, DAC and mirror), at the code that the calibration search finds at the corner: 32 at tt, 45 at ss_cold and 20 at ff_hot.

2. VDSENSE range and VG swing
=============================

The unit finger at J_opt (60 uA) needs 1.38 V of gate at 0.50 V of drain at ss and 85 C, 1.41 V at 0.40 V and 1.51 V at 0.30 V. Below about 0.45 V it is in triode, so neither the LNA nor the replica has gain there. VDSENSE therefore runs from 0.45 V to VDDA - 0.95 V. The top is set by the input pair's tail, which needs VDDA - VDSENSE - VSG of the lvt device across it.

The bench LNA's cascode gate is held at 1.33 V, which puts the LNA's own drain at 0.47 V (ss, -40 C) to 0.65 V (ff, 85 C) over the crossings, inside the range at both supplies. The row ota_lna_drain judges the least distance of that drain from either end of the range.

At 1.62 V and 85 C with slow devices the replica needs about 1.39 V of VG at the calibrated code, and its mismatch spreads that need by about 40 mV sigma. The output device XM8 (W/L 60 at 8 uA) works near weak inversion, so it keeps its current within 0.13 V of VDDA. A DC sweep of one pfet_01v8 at 8 uA, ss and 85 C, run by hand and not kept in the project, gave a current at VSD = 0.13 V of 0.835 of that at 0.5 V for the former XM8 (W/L 8) and 0.96 at W/L 60 to 200.

3. Gain and offset
==================

The NMOS cascodes hold each mirror's output at its own diode's VGS (VBN is a diode plus a cascode copy at 2.5 uA), so the NMOS side copies exactly whatever VG is. The remaining systematic error is the PMOS mirror's. XM8 sits at VDDA - VG while its diode XM7 sits at VNC = VDDA - VSG7, so the first stage balances only with an input offset of

V_OS = (VG - VNC) / A1

which appears at the replica's drain. VG - VNC reaches 0.87 V at ss_cold, and the rows allow for 0.9 V. A 10 mV offset therefore needs A1 = T / A2 of at least 90, and the ota bench prints T against 90 A2 at each level (row ota_loop_gain). A loop that has lost its gain fails that row, though it crosses unity earlier and reads more phase margin.

The table below compares the predicted offset with the one that the bench measures, at the LNA's own VDSENSE.

.. list-table::
   :header-rows: 1

   * - Corner
     - VG, V
     - VG - VNC, V
     - A1, dB
     - A2
     - T, dB
     - V_OS predicted, mV
     - offset measured, mV
   * - tt
     - 1.228
     - 0.461
     - 54.8
     - 7.9
     - 72.8
     - 0.83
     - 0.71
   * - ss_cold
     - 1.334
     - 0.866
     - 50.2
     - 7.2
     - 67.3
     - 2.69
     - 2.36
   * - ff_hot
     - 1.126
     - 0.078
     - 56.7
     - 6.7
     - 73.3
     - 0.11
     - 0.16

The random offset comes from the input pair (160 um2 each, about 1.0 mV sigma for the pair from the kit's lvt mismatch), the NMOS mirrors (36 um2 each, about 1.0 mV referred to the input) and the PMOS mirror (135 um2 each, about 0.6 mV). Larger mirror devices put poles on NB and NC that took the margin under 55 deg at the limiting crossings.

4. Poles, zeros and compensation
================================

VG carries the 10 pF at the LNA (C1), so the Miller capacitor does not dominate that node alone. The dominant pole is at VG, and the loop crosses unity near

f_u = gm1 / (2 pi (Cc + C1 / A2))

At high frequency Cc shorts the replica's drain to its gate, and the replica loads VG as 1/gm2. The second pole is then

f_2 = gm2 / (2 pi C1)

at 5.6 to 6.3 MHz, close to the crossover. Without a resistor, Cc also makes a right-half-plane zero at gm2 / (2 pi Cc), 17 to 20 MHz, which costs about 12 deg at 4 MHz. XRZ (12 kohm) lies above 1/gm2 (2.5 to 2.9 kohm at the CI corners, and at most 3.6 kohm hot) at every corner, so the zero moves into the left half-plane at

f_z = 1 / (2 pi Cc (RZ - 1/gm2))

at 5.3 to 5.5 MHz, where it cancels most of f_2. The phase at the crossover is then set by the poles above it: the PMOS mirror's node NC (a pole near 17 MHz with its zero at twice that), the replica's drain behind XRZ (1 / (2 pi RZ C_IREP), near 33 MHz with about 0.4 pF there) and the NMOS mirror's node NB (near 45 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1, uS
     - gm2, uS
     - f_u estimated, MHz
     - f_u measured, MHz
     - f_2, MHz
     - f_z, MHz
     - f_NC, MHz
     - phase margin measured, deg
   * - tt
     - 124
     - 363
     - 4.4
     - 3.2 to 4.0
     - 5.8
     - 5.4
     - 17.2
     - 72.8 to 74.3
   * - ss_cold
     - 118
     - 359
     - 4.1
     - 3.0 to 3.5
     - 5.7
     - 5.4
     - 17.1
     - 76.9 to 77.6
   * - ff_hot
     - 136
     - 373
     - 4.6
     - 3.5 to 4.4
     - 5.9
     - 5.3
     - 18.2
     - 69.5 to 71.4

The estimate of f_u leaves out the LNA's return and the input pair's capacitance, and reads about 20% high. With f_2 and f_z nearly cancelled, the poles above the crossover take about 33 deg at 7.5 MHz, so the margin stays above 55 deg up to that frequency. The linear part of the wake-up budget (1% in 0.55 us, 4.6 time constants) needs f_u of at least 1.3 MHz. The row ota_unity_gain holds f_u between 1.5 and 7.5 MHz. Cc (3.2 pF) was sized from the crossings: the first stage's gm1 follows the untrimmed I_R and the temperature while I_REP is trimmed, so f_u is highest at ss, 1.98 V, -40 C with R and C low, and the margin is least at the top of VDSENSE there and at ss, 1.98 V, 85 C, R low.

A Miller capacitor at a tenth of its area moves f_u up to 8.5, 9.9 and 10.9 MHz at ss_cold, tt and ff_hot, and the least margin to 25.7 to 31.3 deg (planted fault ota_miller_tenth, caught by ota_unity_gain).

5. Rows
=======

Every row below is judged at the calibrated code at each of the three VDSENSE levels (0.45 V, the LNA's own drain and VDDA - 0.95 V), at the CI corners in signoff/seabias.toml, and at the two crossings that limit the loop in signoff/seabias_loop.toml (ss, 1.62 V, 85 C and ss, 1.98 V, -40 C, both with R and C low).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - ota_margin_calibrated
     - at least 55 deg
     - design target of the loop's margin
   * - ota_replica_offset
     - -10 to 10 mV
     - each 10 mV is about 0.7% of the LNA current at 0.45 V
   * - ota_loop_gain
     - T at least 90 A2
     - A1 of 90 holds the offset within 10 mV for VG - VNC of 0.9 V
   * - ota_unity_gain
     - 1.5 to 7.5 MHz
     - section 4
   * - ota_margin_midscale
     - at least 45 deg
     - the loop holds the midscale code for about 13 us of every calibration
   * - ota_lna_drain
     - at least 0 V
     - the bench LNA's drain inside the VDSENSE range

A loop whose gain never reaches unity cannot oscillate. The bench then prints 180 deg at 0 MHz, so that it fails the unity-gain row rather than passing a margin. This happens at midscale at ss, 1.62 V, 85 C with R low and a slow replica, where I_REP is 147 uA before the trim and the replica needs more VG than the supply gives. The LNA is not served during the search.

6. Results
==========

The table below gives each row's range over the three VDSENSE levels, from `signoff run signoff/seabias.toml` and `signoff run signoff/seabias_loop.toml` on commit a0fd968 (schematic OTA and comparator, extracted reference, DAC and mirror). The calibrated codes were 32, 45 and 20 at the CI corners and 18 and 17 at the two crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - ss, 1.62 V, 85 C, R low
     - ss, 1.98 V, -40 C, R low
   * - margin at the calibrated code, deg
     - 72.8 to 74.3
     - 76.9 to 77.6
     - 69.5 to 71.4
     - 61.0 to 67.4
     - 64.4 to 66.1
   * - replica drain against VDSENSE, mV
     - 0.65 to 0.71
     - 2.34 to 2.37
     - 0.04 to 0.16
     - 1.64 to 1.84
     - 0.60 to 0.65
   * - DC gain over 90 A2, dB
     - 15.6 to 15.9
     - 10.9 to 11.7
     - 17.4 to 17.8
     - 4.6 to 7.2
     - 17.7
   * - unity-gain frequency, MHz
     - 3.20 to 3.96
     - 3.01 to 3.47
     - 3.49 to 4.42
     - 2.89 to 4.03
     - 5.04 to 5.84
   * - margin at midscale, deg
     - 72.8 to 74.3
     - 76.0 to 76.5
     - 70.5 to 73.1
     - 63.2 to 73.2
     - 65.6 to 68.4
   * - LNA drain inside the range, V
     - 0.120
     - 0.032
     - 0.205
     - 0.096
     - 0.045

The OTA draws 35.9 uA at tt (tail, its bias diode and the cascode bias), and the active current is 240 uA (row active_current). The wake-up after 40 us of power-down took 1.73, 1.93 and 1.55 us at tt, ss_cold and ff_hot, the LNA current settling last at ss_cold. The wake-up from the sleep state was not run here.

A run of 100 fixed-seed samples at ss, 1.62 V, 85 C, R low (``make loop-samples``, commit a0fd968) held the replica's drain between -1.8 and 7.0 mV of VDSENSE at 0.45 V in every sample (mean 1.75 mV, sigma 1.72 mV), and between -2.0 and 7.0 mV at every level. VDDA - VG was 0.102 V at least. The DC gain at 0.45 V was 28.5 dB at least, in the sample whose replica needed the most VG. One sample's loop had no unity crossing at the midscale code (section 5), and the least margin at midscale over the others was 62.2 deg.

The sweep of the 40 crossings (`make crossings`, commit a0fd968, seabias corner crossings) met every row of the loop at every crossing. The least margin at the calibrated code was 59.4 deg (ss, 1.98 V, 85 C, R low), the largest offset 2.37 mV (ss, 1.62 V, -40 C, R high), the least gain over 90 A2 3.95 dB (fs, 1.62 V, 85 C, R low), the unity-gain frequency 1.82 to 6.12 MHz, and the least margin at midscale 61.0 deg.
