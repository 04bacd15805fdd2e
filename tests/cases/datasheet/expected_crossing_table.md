The rows below come from a configuration run at corners of its own, which are the columns of its table.

| Characteristic | Limit | Worst | ss_hot_low_supply | ss_cold_high_supply | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| seabias_loop: gate-line loop phase margin at the calibrated code, every VDSENSE level | at least 55 | 60.9 | 60.9 | 64.4 | deg | extracted core, OTA and comparator schematic | met |
| seabias_loop: reported: least VDDA - VG over fixed-seed samples, calibrated code (3 samples) | reported | 0.188 to 0.281 | 0.188 to 0.281 | – | V | extracted core, OTA and comparator schematic | reported |
