# Crossings digest

6 runs, 1 rows met, 1 rows missed, 2 rows reported, 2 runs failed.

| Row | Bench | Limit | Met | Missed | Reported | Failed | Worst | At |
|---|---|---|---|---|---|---|---|---|
| temperature_drift | model | at least -6, at most 6 % | 0 | 0 | 1 | 0 | 7.25 % (margin -1.25) | tt_1.80v_27c_rlow |
| ota_phase_margin | ota | at least 45 deg | 0 | 1 | 0 | 1 | 43.9 deg (margin -1.1) | ss_1.98v_-40c_rlow |
| reference_current | reference | no limit | 0 | 0 | 1 | 0 | 23.419 to 23.419 uA | least at tt_1.62v_85c_rhigh, greatest at tt_1.62v_85c_rhigh |
| reference_loop_margin | refloop | at least 45 deg | 1 | 0 | 0 | 0 | 66.083 deg (margin +21.08) | ss_1.98v_-40c_rlow |

## Failed

- ota at tt_1.62v_85c_rhigh: unread row line: row ota_phase_margin, missed on the schematic 44.1521 deg at least 45 at ss_rlow temp=-40.0 vdd=1.98
- ota at ff_1.98v_85c_rlow: no row lines, exit 2: SIGNOFF ERROR: there is no bench otaa; there are: startup, ota, reference, refloop, comparator, calibrate
