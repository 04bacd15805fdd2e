========================
seabias corner crossings
========================

The CI corners pair slow process with cold and low supply, and fast process with hot and high supply. Each block's shortest bench was also run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. That target runs ``signoff sim`` on crossings/seabias_crossings.toml with no mismatch, on the reference, the trim DAC and the mirror extracted from their layouts and the comparator and OTA as schematic. The crossings of process against passives are corners of their own in that configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_cold at 1.98 V
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot at 1.62 V
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low

Every row that those benches print was met at every crossing. The table below gives the figures from the run with the unit finger at 0.45 um. The gate-line loop has its least margin with slow devices at high supply (48.4 deg at ss_cold and 1.98 V), 3.4 deg above the limit. The cause was not analysed further.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold at 1.98 V
     - ff_hot at 1.62 V
     - ff_rc_high
     - ss_rc_low
   * - calibrated bias error (calibrate)
     - at most 4%
     - 0.76%
     - 0.46%
     - 0.51%
     - 0.62%
   * - cycles to DONE (calibrate)
     - at most 80
     - 31
     - 31
     - 31
     - 31
   * - SAT after calibration (calibrate)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - I_R (reference)
     - reported
     - 18.13 uA
     - 22.82 uA
     - 17.25 uA
     - 23.75 uA
   * - reference start-up (startup)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - CTAT loop phase margin (refloop)
     - at least 45 deg
     - 66.1 deg
     - 64.5 deg
     - 63.8 deg
     - 70.4 deg
   * - DAC window (dac)
     - at least 2.25
     - 2.31
     - 2.31
     - 2.31
     - 2.31
   * - mirror saturation margin (mirror)
     - at least 0.05 V
     - 0.084 V
     - 0.125 V
     - 0.122 V
     - 0.083 V
   * - ICAL against IOUT, no mismatch (mirror)
     - -0.2% to 0.2%
     - 0.123%
     - 0.022%
     - 0.020%
     - 0.042%
   * - comparator tail headroom (comparator)
     - at least 0.15 V
     - 0.53 V
     - 0.47 V
     - 0.81 V
     - 0.21 V
   * - gate-line phase margin, worst of three VDSENSE levels (ota)
     - at least 45 deg
     - 48.4 deg
     - 65.4 deg
     - 62.6 deg
     - 50.3 deg
   * - VG while PD is high (powerdown)
     - at most 10 mV
     - 0.05 mV
     - 0.10 mV
     - 0.10 mV
     - 0.05 mV
   * - latch clock edges while PD is high (powerdown)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power-down supply current (supply)
     - at most 100 nA
     - 2.4 nA
     - 3.7 nA
     - 4.2 nA
     - 1.7 nA
   * - active supply current less outputs (supply)
     - at most 300 uA
     - 214 uA
     - 271 uA
     - 209 uA
     - 273 uA

The mismatch rows (trim, DAC step error, output mismatch, comparator offset) and the wake-up were not run at the crossings. The I_R spread over corners and crossings, 17.25 to 23.75 uA, stays inside the DAC's reach of 14.4 to 33.3 uA at midscale.
