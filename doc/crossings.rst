========================
seabias corner crossings
========================

The CI corners pair slow process with cold and low supply, and fast process with hot and high supply. The benches were also run at the crossings of the specified range with `make crossings` (benches/crossings.py). It runs ``signoff sim`` on crossings/seabias_crossings.toml with no mismatch, on the reference, the trim DAC and the mirror extracted from their layouts and the comparator and the OTA as schematic. Each process (tt, ss, ff, sf, fs) has a corner with R and C low and one with R and C high in that configuration, and the supply and temperature are moved to 1.62 or 1.98 V and -40 or 85 C.

The loops, the start-up and the wake-up (ota, refloop, startup, wake, wake_short and wake_pulse) run at all 40 crossings. The other benches run at 20: each process at the two pairings of supply and temperature that the CI corners leave out (1.98 V with -40 C and R low, 1.62 V with 85 C and R high), and at the CI pairings with the passives crossed (1.62 V with -40 C and R low, 1.98 V with 85 C and R high).

1. Run
======

The sweep recorded here ran on commit ca1d93e of main (the reference's start-up latch armed by PD), 400 runs on 8 cores in 64 minutes, with no other simulation sharing the machine. 1038 rows were met, 2 were missed, 180 reported rows were printed and no run failed. The two misses are active_current at fs and at ss, 1.98 V, -40 C, R low (306.5 and 303.1 uA), a row that the specification states at the typical corner only (250.3 uA at tt). The mismatch rows (trim, the DAC's step error, output mismatch, the comparator's offset sigma) were not run at the crossings. The gate-line loop's mismatch is run at its limiting crossing by signoff/seabias_loop.toml and by ``make loop-samples``. The recalibrate and saturation benches were not run at the crossings.

2. Rows
=======

The table below gives each gating row's worst figure over its crossings and the crossing where it falls.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Worst
     - Crossing
   * - bias_corners (calibrate)
     - at most 4%
     - 1.22%
     - ff, 1.62 V, -40 C, R low
   * - calibration_cycles (calibrate)
     - at most 80
     - 31
     - every one
   * - calibrate_no_saturation (calibrate)
     - 0
     - 0
     - every one
   * - pd_pulse_code (calibrate_pd)
     - at most 1 LSB
     - 0
     - every one
   * - pd_pulse_trim (calibrate_pd)
     - -4% to 4%
     - -0.74%
     - fs, 1.62 V, -40 C, R low
   * - comparator_headroom (comparator)
     - at least 0.15 V
     - 0.164 V
     - sf, 1.62 V, -40 C, R low
   * - dac_window (dac)
     - at least 2.25
     - 2.30
     - sf, 1.62 V, -40 C, R low
   * - mirror_ical_systematic (mirror)
     - -0.2% to 0.2%
     - 0.059%
     - ss, 1.98 V, -40 C, R low
   * - mirror_saturation (mirror)
     - at least 0.05 V
     - 0.084 V
     - sf, 1.62 V, 85 C, R high
   * - ota_phase_margin and ota_margin_calibrated (ota)
     - at least 45 and 55 deg
     - 59.2 deg
     - ss, 1.98 V, 85 C, R low
   * - ota_margin_midscale (ota)
     - at least 45 deg
     - 61.1 deg
     - ss, 1.98 V, 85 C, R low
   * - ota_replica_offset (ota)
     - -10 to 10 mV
     - 2.36 mV
     - ss, 1.62 V, -40 C, R high
   * - ota_loop_gain (ota)
     - at least 0 dB over 90 A2
     - 4.17 dB
     - fs, 1.62 V, 85 C, R low
   * - ota_unity_gain (ota)
     - 1.5 to 7.5 MHz
     - 1.85 MHz
     - ss, 1.62 V, 85 C, R high
   * - ota_lna_drain (ota)
     - at least 0 V
     - 0.032 V
     - ss, 1.62 V, -40 C, R low
   * - pd_gate_line (powerdown)
     - at most 10 mV
     - 0.0016 mV
     - fs, 1.62 V, 85 C, R high
   * - pd_comparator_gated (powerdown)
     - 0
     - 0
     - every one
   * - reference_loop_margin (refloop)
     - at least 45 deg
     - 57.0 deg
     - ss, 1.98 V, 85 C, R high
   * - reference_startup (startup)
     - 1
     - 1
     - every one
   * - active_current (supply)
     - at most 300 uA
     - 306.5 uA, missed at 2 of 20
     - fs, 1.98 V, -40 C, R low
   * - powerdown_current (supply)
     - at most 100 nA
     - 3.9 nA
     - sf, 1.98 V, 85 C, R high
   * - comparator_off_saving (supply)
     - at least 15 uA
     - 20.4 uA
     - sf, 1.62 V, 85 C, R high
   * - wake_settling (wake, from the sleep state)
     - at most 2 us
     - 1.69 us
     - ss, 1.62 V, -40 C, R high
   * - wake_outputs_settling (wake)
     - at most 1.2 us
     - 0.95 us
     - ss, 1.62 V, -40 C, R high
   * - wake_outputs_overshoot (wake)
     - at most 5%
     - 3.70%
     - fs, 1.62 V, -40 C, R high
   * - wake_icalen_low_settling (wake)
     - at most 1.8 us
     - 1.33 us
     - ss, 1.62 V, -40 C, R high
   * - wake_pulse_settling (wake_pulse)
     - at most 2 us
     - 1.73 us
     - sf, 1.62 V, -40 C, R high
   * - wake_short_settling (wake_short)
     - at most 2 us
     - 1.70 us
     - ss, 1.62 V, -40 C, R high
   * - wake_short_outputs_settling (wake_short)
     - at most 1.2 us
     - 0.94 us
     - ss, 1.62 V, -40 C, R high
   * - wake_short_outputs_overshoot (wake_short)
     - at most 5%
     - 3.59%
     - ss, 1.62 V, -40 C, R high
   * - pd_code_retained (wake_short)
     - 0
     - 0
     - every one

The design target for the wake-up is 1.8 us for every output. It is met at all 40 crossings from every state: the worst is 1.69 us from the sleep state and 1.70 us after 40 us of power-down, both at ss, 1.62 V, -40 C, R high, and 1.73 us after a 0.3 us PD pulse at sf, 1.62 V, -40 C, R high. ICAL settles last there, 1.15 us of which is its board pole. IOUT1 to IOUT4 settle in 0.95 us at most from the sleep state and 1.15 us at most after the bench's PD pulses (0.1 us, ss, 1.62 V, -40 C, R high), and overshoot by 3.70% at most (fs, 1.62 V, -40 C, R high).

active_current is taken while the comparator strobes, as at tt. Once DONE gates the comparator, the active current reads 276.6 uA at most (row active_current_calibrated, fs, 1.98 V, -40 C, R low).

The reported rows ranged as follows: I_R from 17.2 uA (sf, 1.62 V, 85 C, R high) to 25.4 uA (fs, 1.98 V, -40 C, R low), inside the DAC's reach of 14.4 to 33.3 uA at midscale; the comparator's offset with no mismatch from -4.40 mV (tt, 1.98 V, -40 C, R low) to 0.10 mV; the LNA's drain when PD falls from 0.90 to 1.19 V, and the LNA current's overshoot on wake-up from 4.7 to 9.9%.

The section below keeps the loop's tables of the sweep on commit a0fd968, before this change. The loop has since gained only a power-down switch on the replica's drain, and its bias follows the slightly larger I_R. The new sweep's loop rows in the table above agree with those tables within 0.2 deg, 0.25 dB and 0.03 MHz.

3. Gate-line loop
=================

The ota bench runs at the code that the calibration search finds at each crossing, with VDSENSE at 0.45 V, at the LNA's own drain and at VDDA - 0.95 V. The table gives, at each crossing, the least margin at the calibrated code, the largest offset of the replica's drain from VDSENSE, the least DC gain over 90 times the replica's gain, the range of the unity-gain frequency and the least margin at midscale.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Margin, deg
     - Offset, mV
     - Gain over 90 A2, dB
     - Unity gain, MHz
     - Midscale margin, deg
   * - ff 1.62 V -40 C R high
     - 83.3
     - 1.72
     - 15.4
     - 2.97 to 3.24
     - 82.3
   * - ff 1.62 V -40 C R low
     - 73.4
     - 1.75
     - 15.5
     - 4.64 to 5.00
     - 73.9
   * - ff 1.62 V 85 C R high
     - 80.1
     - 0.82
     - 13.3
     - 2.10 to 2.56
     - 79.0
   * - ff 1.62 V 85 C R low
     - 69.8
     - 0.89
     - 13.1
     - 3.29 to 3.92
     - 70.7
   * - ff 1.98 V -40 C R high
     - 83.1
     - 0.35
     - 18.7
     - 3.27 to 3.76
     - 82.3
   * - ff 1.98 V -40 C R low
     - 72.8
     - 0.36
     - 19.0
     - 5.05 to 5.65
     - 73.7
   * - ff 1.98 V 85 C R high
     - 79.9
     - 0.13
     - 17.5
     - 2.25 to 2.94
     - 79.1
   * - ff 1.98 V 85 C R low
     - 69.5
     - 0.16
     - 17.4
     - 3.49 to 4.42
     - 70.5
   * - fs 1.62 V -40 C R high
     - 79.5
     - 2.12
     - 10.7
     - 3.21 to 3.66
     - 78.8
   * - fs 1.62 V -40 C R low
     - 68.1
     - 2.12
     - 10.3
     - 4.91 to 5.47
     - 69.2
   * - fs 1.62 V 85 C R high
     - 75.8
     - 1.67
     - 4.9
     - 1.89 to 2.74
     - 75.0
   * - fs 1.62 V 85 C R low
     - 64.5
     - 1.87
     - 4.0
     - 2.91 to 4.12
     - 66.4
   * - fs 1.98 V -40 C R high
     - 79.2
     - 0.59
     - 17.5
     - 3.53 to 4.19
     - 78.7
   * - fs 1.98 V -40 C R low
     - 67.8
     - 0.60
     - 17.6
     - 5.34 to 6.12
     - 68.9
   * - fs 1.98 V 85 C R high
     - 75.4
     - 0.47
     - 15.3
     - 2.11 to 3.21
     - 75.0
   * - fs 1.98 V 85 C R low
     - 63.3
     - 0.51
     - 15.1
     - 3.26 to 4.71
     - 64.9
   * - sf 1.62 V -40 C R high
     - 80.8
     - 1.92
     - 15.7
     - 3.08 to 3.41
     - 79.6
   * - sf 1.62 V -40 C R low
     - 69.8
     - 1.95
     - 15.8
     - 4.75 to 5.15
     - 70.3
   * - sf 1.62 V 85 C R high
     - 76.9
     - 0.83
     - 14.1
     - 2.18 to 2.76
     - 75.7
   * - sf 1.62 V 85 C R low
     - 65.7
     - 0.94
     - 13.9
     - 3.39 to 4.15
     - 66.7
   * - sf 1.98 V -40 C R high
     - 80.3
     - 0.37
     - 18.8
     - 3.42 to 3.95
     - 79.5
   * - sf 1.98 V -40 C R low
     - 69.1
     - 0.38
     - 19.0
     - 5.21 to 5.80
     - 70.0
   * - sf 1.98 V 85 C R high
     - 76.7
     - 0.16
     - 17.9
     - 2.32 to 3.19
     - 75.8
   * - sf 1.98 V 85 C R low
     - 64.9
     - 0.18
     - 17.9
     - 3.59 to 4.69
     - 65.9
   * - ss 1.62 V -40 C R high
     - 76.9
     - 2.37
     - 10.9
     - 3.01 to 3.47
     - 76.0
   * - ss 1.62 V -40 C R low
     - 65.1
     - 2.34
     - 10.9
     - 4.65 to 5.21
     - 66.2
   * - ss 1.62 V 85 C R high
     - 72.8
     - 1.69
     - 5.1
     - 1.82 to 2.67
     - 71.7
   * - ss 1.62 V 85 C R low
     - 61.0
     - 1.84
     - 4.6
     - 2.89 to 4.03
     - 63.2
   * - ss 1.98 V -40 C R high
     - 76.7
     - 0.64
     - 17.5
     - 3.30 to 4.01
     - 76.2
   * - ss 1.98 V -40 C R low
     - 64.4
     - 0.65
     - 17.7
     - 5.04 to 5.84
     - 65.6
   * - ss 1.98 V 85 C R high
     - 72.0
     - 0.54
     - 15.6
     - 1.92 to 3.14
     - 71.4
   * - ss 1.98 V 85 C R low
     - 59.4
     - 0.57
     - 15.5
     - 3.04 to 4.60
     - 61.0
   * - tt 1.62 V -40 C R high
     - 80.2
     - 2.00
     - 14.0
     - 3.16 to 3.55
     - 79.2
   * - tt 1.62 V -40 C R low
     - 68.9
     - 2.00
     - 14.0
     - 4.87 to 5.35
     - 69.7
   * - tt 1.62 V 85 C R high
     - 76.3
     - 1.09
     - 11.4
     - 2.11 to 2.76
     - 75.3
   * - tt 1.62 V 85 C R low
     - 65.0
     - 1.20
     - 11.1
     - 3.30 to 4.16
     - 66.4
   * - tt 1.98 V -40 C R high
     - 79.8
     - 0.47
     - 18.3
     - 3.49 to 4.08
     - 79.1
   * - tt 1.98 V -40 C R low
     - 68.5
     - 0.48
     - 18.4
     - 5.30 to 5.99
     - 69.5
   * - tt 1.98 V 85 C R high
     - 76.1
     - 0.29
     - 16.9
     - 2.24 to 3.20
     - 75.5
   * - tt 1.98 V 85 C R low
     - 64.2
     - 0.32
     - 16.8
     - 3.48 to 4.70
     - 65.4

The margin is least with R low and hot at 1.98 V, where the first stage's tail is largest against the trimmed replica, and the loop's gain over its need is least with slow NMOS, hot, at 1.62 V, where VG sits nearest VDDA. The sweep before the redesign (commit 2574401, midscale code, VDSENSE down to 0.30 V) read 44.2 deg at ss, 1.98 V, -40 C, R low, and a loop gain of -1 dB at ss, 1.62 V, 85 C, R low at 0.30 V.
