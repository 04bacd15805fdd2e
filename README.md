# seabias

seabias is a self-calibrating bias generator for the 2.4 GHz radio of a low-power microcontroller, on SKY130. It trims its reference current once at cold boot against an off-chip 25 kohm 0.1% resistor and a 0.5 V bench reference, holds the code, and on every wake-up restores the LNA's bias within 2 us. The LNA is biased by constant current density: its gate line is driven by a replica built from the LNA's own nfet_01v8 unit finger, so the LNA runs at the density of minimum noise figure at every corner. The IP also sources four 20 uA bias currents to the rest of the radio.

## 1. Block diagram

```
VDDA ─┬──────────────────────────────────────────────────────────────────┐
      │  PD ─> every analog block (off, VG grounded); the logic holds the code
      │
 [reference] ─I_R─> [trim DAC] ─I_T─> [mirror] ─ICAL──> pin ── 25 kohm ── VSSA
  beta multiplier     ^ B0..B5, HALF    │  │  │            │
  PTAT + CTAT         │                 │  │  └─IOUT1..4──> nfet loads
                      │                 │  │          [comparator] <── VREFCAL (0.5 V via 1 kohm)
                 [SAR logic] <── CMP ───┼──┼────────────────┘  STROBE
                 CLK RST_N PD           │  │
                                        │  └─I_REP (6 x 20 uA)─> replica drain ──> [first stage] <── VDSENSE
                                        │                        replica gate  <── VG <───┘
                                        │                        (Miller C from replica drain to VG)
                                        └─ VG (10 pF) ── 5 kohm choke ──> LNA gate (N = 32 fingers)
```

The blocks are one SPICE subcircuit each, listed in the table below.

| Block | File | Function |
|---|---|---|
| reference | ip/seabias_ref.sp | beta multiplier on res_high_po near weak inversion with a CTAT term, I_R = 20 uA at tt, start-up latch that PD arms, PD header |
| trim DAC | ip/seabias_dac.sp | I_T = I_R (48 + code + HALF/2) / 80, 193 unit devices of 16 um2 and a half cell |
| comparator | ip/seabias_cmp.sp | low-Vt PMOS preamplifier, StrongARM latch, set-reset output |
| gate-line OTA | ip/seabias_ota.sp | low-Vt PMOS-input symmetric first stage with cascoded NMOS mirrors, replica of M = 2 unit fingers as second stage, 3.2 pF Miller capacitor with a 12 kohm nulling resistor, VG start-up follower |
| mirror | ip/seabias_mirror.sp | low-voltage PMOS cascode, twelve 20 uA units of two fingers (input, ICAL, six for I_REP, IOUT1 to IOUT4), wake-up clamp and slew booster of its gate line |
| SAR logic | rtl/seabias_sar.sv | search, code register, restart flag and strobe, run in ngspice through d_cosim and Verilator |
| top | ip/seabias.sp | seabias_core (analog blocks) and seabias (core and logic) |
| layout | layout/seabias_core.py | klayout.db drawing of seabias_ref, seabias_dac and seabias_mirror into build/gds |

The top cell seabias has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V, one domain for the analog blocks and the logic. The trim holds at the supply of calibration. A move of VDDA across its range after calibration takes the current through the precision resistor outside 4%, so a changed supply calls for a new calibration through RST_N. |
| CLK | input | 1 MHz calibration clock, may stop while PD is high |
| RST_N | input | cold-boot reset, active low and asynchronous; its release starts the search |
| PD | input | power-down, active high and asynchronous; code kept, comparator gated, VG grounded |
| ICAL | output | copy of I_T into the off-chip 25 kohm 0.1% resistor, on while PD is low. The pin, with its pad, board and resistor, may carry at most 10 pF, because that pole alone takes 1.15 us of the 2 us wake-up. |
| VREFCAL | input | 0.5 V calibration reference, through 1 kohm |
| VDSENSE | input | LNA drain through 50 kohm, 0.45 V to VDDA - 0.95 V. Below 0.45 V the unit finger at J_opt is in triode at ss and 85 C, and the top is the input pair's tail headroom |
| VG | output | gate line, 10 pF to VSSA at the LNA and a 5 kohm choke into the LNA's gate |
| IOUT1 to IOUT4 | output | 20 uA each, sourced into nfet_01v8 mirror loads |
| DONE | output | high once the code is latched |
| SAT | output | high when the final check finds the target outside the DAC's range |
| ICALEN | input | high keeps ICAL on after DONE, as every row of the specification is judged; low turns ICAL off once DONE is high, and ICAL is on whenever the search runs |

After DONE the logic turns the comparator and its bias copy off, which saves 20 to 30 uA of VDDA (row comparator_off_saving), and a restart by RST_N turns them on for the new search. With ICALEN low, ICAL's unit turns off too once DONE is high, and the off-chip resistor then draws under 0.3 nA. The recalibrate bench holds that mode's rows: the code and SAT equal to a search with ICALEN high, ICAL's pin current, the VDDA current saved and a recalibration by RST_N, and the wake bench times the other outputs from the sleep state with ICAL's unit off (row wake_icalen_low_settling). Every row of the specification is judged with ICALEN high.

## 2. Results

<!-- characteristics: generated by doc/datasheet.py -->

The tables below are generated by doc/datasheet.py from the signoff run of seabias, seabias_loop, seabias_dac, seabias_mirror and seabias_ref in ../ci-clone/build/signoff. Worst is the value with the least margin to its limit over every corner and sample, or the range of a reported row. A corner column gives the range of a row's samples, or the statistic that the row names.

The rows of the specification are given below.

| Characteristic | Limit | Worst | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| calibrated bias at typical: worst error of IOUT1 to IOUT4 and the LNA current | at most 4 | 0.487 | 0.487 | – | – | % | extracted core, OTA and comparator schematic | met |
| calibrated bias at every corner: worst error of IOUT1 to IOUT4 and the LNA current | at most 4 | 0.582 | 0.487 | 0.582 | 0.355 | % | extracted core, OTA and comparator schematic | met |
| current through the precision resistor after trim, at the calibration temperature (16 samples) | -4 to 4 | 0.939 | -0.888 to 0.632 | -0.596 to 0.512 | -0.867 to 0.939 | % | extracted core, OTA and comparator schematic | met |
| reported: the same current at the reset code, before the search (16 samples) | reported | -16.9 to 28.7 | -1.26 to 7.88 | -16.9 to -8.30 | 18.9 to 28.7 | % | extracted core, OTA and comparator schematic | reported |
| 1 MHz clock cycles from reset release to the latched code | at most 80 | 31 | 31 | 31 | 31 | cycles | extracted core, OTA and comparator schematic | met |
| every output within 1% of its final value after power-down, retained code | at most 2 | 1.69 | 1.55 | 1.69 | 1.41 | us | extracted core, OTA and comparator schematic | met |
| sigma of the output-to-output difference, fixed seeds (sigma of 30 samples) | at most 1.5 | 0.826 | 0.727 | 0.826 | 0.661 | % | extracted core, OTA and comparator schematic | met |
| analog supply current in power-down, binding at ff_hot | at most 100 | 3.45 | 2.16 | 1.16 | 3.45 | nA | extracted core, OTA and comparator schematic | met |
| analog supply current, excluding the delivered output currents | at most 300 | 250 | 250 | – | – | uA | extracted core, OTA and comparator schematic | met |
| gate-line loop with the replica, 10 pF and the LNA | at least 45 | 69.2 | 72.7 | 76.8 | 69.2 | deg | extracted core, OTA and comparator schematic | met |
| 1 when the reference reaches its operating current after every ramp and wake | at least 1 | 1 | 1 | 1 | 1 |  | extracted layout | met |
| calibrated code of the model against the transistors | at most 1 | 0 | 0 | 0 | 0 | LSB | model | met |
| drift after calibration at 27 C, 0 to 85 C | -6 to 6 | 1.36 | 1.36 | – | – | % | model | met, stretch |
| reported: model estimate over many mismatch draws | reported | 100.0 to 100 | 100.0 | 100.0 | 100 | % | model | reported |
| self-checking SAR bench, failed checks | at most 0 | 0 | 0 | – | – |  | RTL | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | 0 | – | – |  | RTL | met |
| routed SAR, router violations | at most 0 | 0 | 0 | – | – |  | routed netlist | met |
| SAR setup slack, slow and fast corners, 5% derate | at least 0 | 19.5 | 19.5 | – | – | ns | routed netlist | met |
| SAR hold slack, slow and fast corners, 5% derate | at least 0 | 0.234 | 0.234 | – | – | ns | routed netlist | met |
| derate applied in the SAR timing | at least 5 | 5 | 5 | – | – | % | routed netlist | met |
| reported: SAR leakage from the cell library | reported | 0.653 | 0.653 | – | – | nW | routed netlist | reported |

The rows below are the project's own, on the blocks and the margins of the design.

| Characteristic | Limit | Worst | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| gate-line loop phase margin at the calibrated code, every VDSENSE level | at least 55 | 69.2 | 72.7 | 76.8 | 69.2 | deg | extracted core, OTA and comparator schematic | met |
| replica drain against VDSENSE at the calibrated code, every VDSENSE level | -10 to 10 | 2.36 | 0.715 | 2.36 | 0.161 | mV | extracted core, OTA and comparator schematic | met |
| gate-line loop gain at DC over the 90 times the replica's gain that holds its drain within 10 mV, every VDSENSE level | at least 0 | 11.1 | 15.6 | 11.1 | 17.4 | dB | extracted core, OTA and comparator schematic | met |
| gate-line loop unity-gain frequency at the calibrated code, inside the band of the loop analysis | 1.5 to 7.5 | 3.05 | 3.30 | 3.05 | 3.65 | MHz | extracted core, OTA and comparator schematic | met |
| gate-line loop phase margin at the midscale code that the search starts from | at least 45 | 70.6 | 72.9 | 76.1 | 70.6 | deg | extracted core, OTA and comparator schematic | met |
| bench LNA's own drain inside the VDSENSE range of 0.45 V to VDDA - 0.95 V, least distance to either end | at least 0 | 0.0326 | 0.121 | 0.0326 | 0.206 | V | extracted core, OTA and comparator schematic | met |
| code after 40 us of power-down against the code before it | 0 | 0 | 0 | 0 | 0 | LSB | extracted core, OTA and comparator schematic | met |
| LNA drain when PD falls, showing that the wake-up starts from a drifted drain | reported | 0.902 to 1.19 | 1.06 | 0.902 | 1.19 | V | extracted core, OTA and comparator schematic | reported |
| code of a boot with ICALEN low against the code that a restart by RST_N after DONE finds with ICALEN high | 0 | 0 | 0 | 0 | 0 | LSB | extracted core, OTA and comparator schematic | met |
| SAT of the same two searches, one against the other | 0 | 0 | 0 | 0 | 0 |  | extracted core, OTA and comparator schematic | met |
| ICAL's pin current in the last microsecond before DONE with ICALEN low, on while the search runs | 19 to 21 | 20.0 | 20.0 | – | – | uA | extracted core, OTA and comparator schematic | met |
| ICAL's pin current after DONE with ICALEN low | at most 10 | -0.0564 | -0.128 | -0.0564 | -0.279 | nA | extracted core, OTA and comparator schematic | met |
| raw VDDA current after DONE with ICALEN high over that with ICALEN low, ICAL's 20 uA | 18 to 22 | 19.9 | 20.0 | 19.9 | 19.9 | uA | extracted core, OTA and comparator schematic | met |
| code after a 0.3 us PD pulse inside the MSB trial against a clean boot | at most 1 | 0 | 0 | 0 | 0 | LSB | extracted core, OTA and comparator schematic | met |
| current through the precision resistor after a search with a 0.3 us PD pulse inside the MSB trial | -4 to 4 | -0.514 | -0.139 | -0.514 | -0.294 | % | extracted core, OTA and comparator schematic | met |
| SAT after a normal calibration | at most 0 | 0 | 0 | 0 | 0 |  | extracted core, OTA and comparator schematic | met |
| DONE after a calibration with the precision resistor open | at least 1 | 1 | 1 | 1 | 1 |  | extracted core, OTA and comparator schematic | met |
| SAT after a calibration with the precision resistor open | at least 1 | 1 | 1 | 1 | 1 |  | extracted core, OTA and comparator schematic | met |
| DONE after a calibration with ICAL shorted to VSSA | at least 1 | 1 | 1 | 1 | 1 |  | extracted core, OTA and comparator schematic | met |
| SAT after a calibration with ICAL shorted to VSSA | at least 1 | 1 | 1 | 1 | 1 |  | extracted core, OTA and comparator schematic | met |
| output after trim against a threshold 0.3 LSB above code 3, HALF on | -0.5 to 0.5 | 0.181 | 0.181 | – | – | LSB | extracted core, OTA and comparator schematic | met |
| output after trim against a threshold 0.7 LSB above code 3, HALF on | -0.5 to 0.5 | -0.219 | -0.219 | – | – | LSB | extracted core, OTA and comparator schematic | met |
| output after trim against a threshold 0.3 LSB above code 60, HALF on | -0.5 to 0.5 | 0.184 | 0.184 | – | – | LSB | extracted core, OTA and comparator schematic | met |
| output after trim against a threshold 0.7 LSB above code 60, HALF on | -0.5 to 0.5 | -0.216 | -0.216 | – | – | LSB | extracted core, OTA and comparator schematic | met |
| largest VG while PD is high, after 2 us | at most 10 | 0.00119 | 0.00119 | 0.000325 | 0.00110 | mV | extracted core, OTA and comparator schematic | met |
| latch clock edges while PD is high with STROBE pulsing | at most 0 | 0 | 0 | 0 | 0 |  | extracted core, OTA and comparator schematic | met |
| latch clock edges before PD with STROBE pulsing, so that the gating row sees a live strobe | at least 1 | 10 | 10 | 10 | 10 |  | extracted core, OTA and comparator schematic | met |
| reference CTAT loop, probed between X and MNA's gate, whole chain in place | at least 45 | 58.3 | 59.7 | 63.5 | 58.3 | deg | extracted core, OTA and comparator schematic | met |
| drain current density of minimum NFmin of the unit finger at 2.4 GHz | reported | 132 | 132 | – | – | uA/um | schematic | reported |
| NFmin of the unit finger at J_opt, 2.4 GHz | reported | 0.123 | 0.123 | – | – | dB | schematic | reported |
| reported: LNA current sigma over 40 gate-line chains with mismatch, I_REP held | reported | 15.0 | 15.0 | – | – | % | schematic | reported |
| reported: larger NFmin rise over J_opt at J_opt scaled by 1 - 3 sigma and 1 + 3 sigma | reported | 0.00540 | 0.00540 | – | – | dB | schematic | reported |
| untrimmed reference current I_R | reported | 17.8 to 24.5 | 20.7 | 17.8 | 24.5 | uA | extracted layout | reported |
| comparator input offset from a slow ramp, no mismatch | reported | 0.103 to 0.105 | 0.104 | 0.105 | 0.103 | mV | extracted reference, comparator schematic | reported |
| least voltage across the comparator's tail with the inputs at 0.5 V | at least 0.15 | 0.223 | 0.500 | 0.223 | 0.763 | V | extracted reference, comparator schematic | met |
| I_T into the mirror input at code 63 over I_T at code 0 | at least 2.25 | 2.30 | 2.30 | 2.30 | 2.30 |  | extracted layout | met |
| worst of IOUT1 to IOUT4 against 20 uA at the trimmed code (16 samples) | -4 to 4 | 2.70 | -1.81 to 2.15 | -2.10 to 2.70 | -1.50 to 2.36 | % | extracted core, OTA and comparator schematic | met |
| reported: share of samples whose LNA current is more than 4% off its target (mean of 16 samples) | reported | 0.562 to 0.625 | 0.625 | 0.562 | 0.562 |  | extracted core, OTA and comparator schematic | reported |
| reported: share of samples whose LNA current is more than 10% off its target (mean of 16 samples) | reported | 0.188 | 0.188 | 0.188 | 0.188 |  | extracted core, OTA and comparator schematic | reported |
| least VSD above VDSAT of the mirror's lower devices at the code that the search finds | at least 0.05 | 0.0634 | 0.111 | 0.0634 | 0.165 | V | extracted core, OTA and comparator schematic | met |
| ICAL against the mean of IOUT1 to IOUT4 at the code that the search finds, no mismatch | -0.2 to 0.2 | 0.0707 | 0.0255 | 0.0707 | 0.0118 | % | extracted core, OTA and comparator schematic | met |
| every output within 1% after a PD pulse of 20 ns, 0.1, 0.3 or 1 us from the calibrated state, retained code | at most 2 | 1.71 | 1.53 | 1.71 | 1.38 | us | extracted core, OTA and comparator schematic | met |
| slowest of IOUT1 to IOUT4 within 1% after the sleep state | at most 1.2 | 0.949 | 0.566 | 0.949 | 0.425 | us | extracted core, OTA and comparator schematic | met |
| largest overshoot of IOUT1 to IOUT4 after the sleep state | at most 5 | 3.69 | 0.0473 | 3.69 | 0.158 | % | extracted core, OTA and comparator schematic | met |
| reported: largest overshoot of the LNA current after the sleep state | reported | 5.71 to 8.30 | 7.51 | 5.71 | 8.30 | % | extracted core, OTA and comparator schematic | reported |
| slowest of IOUT1 to IOUT4 and the LNA current within 1% after the sleep state, ICAL's unit off as ICALEN low leaves it | at most 1.8 | 1.33 | 0.841 | 1.33 | 0.514 | us | extracted core, OTA and comparator schematic | met |
| every output within 1% after 40 us of power-down, retained code | at most 2 | 1.70 | 1.55 | 1.70 | 1.40 | us | extracted core, OTA and comparator schematic | met |
| slowest of IOUT1 to IOUT4 within 1% after 40 us of power-down | at most 1.2 | 0.943 | 0.570 | 0.943 | 0.386 | us | extracted core, OTA and comparator schematic | met |
| largest overshoot of IOUT1 to IOUT4 after 40 us of power-down | at most 5 | 3.60 | 0.000803 | 3.60 | 0.000898 | % | extracted core, OTA and comparator schematic | met |
| active current with the bench LNA twice as wide, which must not move it | reported | 250 | 250 | – | – | uA | extracted core, OTA and comparator schematic | reported |
| power-down current with the bench LNA twice as wide, which must not move it | reported | 3.48 | – | – | 3.48 | nA | extracted core, OTA and comparator schematic | reported |
| VDDA current that the comparator and its bias copy stop drawing once DONE is high | at least 15 | 20.2 | 24.5 | 20.2 | 30.3 | uA | extracted core, OTA and comparator schematic | met |
| reported: active current after DONE, comparator gated, excluding the delivered output currents | reported | 189 to 272 | 226 | 189 | 272 | uA | extracted core, OTA and comparator schematic | reported |
| share of model draws with ICAL and IOUT1 to IOUT4 within 4% after trim and SAT low | at least 99 | 100.0 | 100.0 | 100.0 | 100 | % | model | met |
| comparator offset sigma over 24 instances with mismatch | at most 1 | 0.966 | 0.966 | 0.966 | 0.940 | mV | model | met |
| reported: share of model draws with the LNA current within 4% of its target | reported | 22.0 to 23.1 | 22.6 | 23.1 | 22.0 | % | model | reported |
| reported: share of model draws with the LNA current within 10% of its target | reported | 51.7 to 53.8 | 52.6 | 53.8 | 51.7 | % | model | reported |
| reported: IOUT1 current noise from 1 kHz to 10 MHz, .noise estimate with the code held | reported | 17.6 to 18.6 | 18.4 | 17.6 | 18.6 | nA | model | reported |
| reported: VG voltage noise from 1 kHz to 10 MHz, .noise estimate with the code held | reported | 414 to 450 | 442 | 414 | 450 | uV | model | reported |

Each drawn block is also signed off alone on its extracted layout, with the rows below.

| Characteristic | Limit | Worst | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| seabias_dac: worst step of the 64 codes against one LSB, I_R from the reference, into the mirror input (16 samples) | -0.5 to 0.5 | -0.273 | -0.233 to 0.230 | -0.273 to 0.273 | -0.203 to 0.198 | LSB | extracted layout | met |
| seabias_dac: output into the mirror input at code 63 over the output at code 0 | at least 2.25 | 2.30 | 2.30 | 2.30 | 2.30 |  | extracted layout | met |
| seabias_mirror: IOUT1 against IOUT4 on the extracted layout, sigma of 30 samples | at most 1.5 | 0.882 | 0.766 | 0.882 | 0.694 | % | extracted layout | met |
| seabias_ref: untrimmed reference current I_R on the extracted layout, inside the trim DAC's reach | 15.2 to 31.7 | 17.8 | 20.7 | 17.8 | 24.5 | uA | extracted layout | met |

The rows below come from a configuration run at corners of its own, which are the columns of its table.

| Characteristic | Limit | Worst | ss_hot_low_supply | ss_cold_high_supply | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| seabias_loop: gate-line loop phase margin at the calibrated code, every VDSENSE level | at least 55 | 60.9 | 60.9 | 64.3 | deg | extracted core, OTA and comparator schematic | met |
| seabias_loop: replica drain against VDSENSE at the calibrated code, every VDSENSE level | -10 to 10 | 1.87 | 1.87 | 0.648 | mV | extracted core, OTA and comparator schematic | met |
| seabias_loop: gate-line loop gain at DC over the 90 times the replica's gain that holds its drain within 10 mV, every VDSENSE level | at least 0 | 4.37 | 4.37 | 17.7 | dB | extracted core, OTA and comparator schematic | met |
| seabias_loop: gate-line loop unity-gain frequency at the calibrated code, inside the band of the loop analysis | 1.5 to 7.5 | 2.93 | 2.93 | 5.99 | MHz | extracted core, OTA and comparator schematic | met |
| seabias_loop: gate-line loop phase margin at the midscale code that the search starts from | at least 45 | 63.4 | 63.4 | 65.6 | deg | extracted core, OTA and comparator schematic | met |
| seabias_loop: bench LNA's own drain inside the VDSENSE range of 0.45 V to VDDA - 0.95 V, least distance to either end | at least 0 | 0.0455 | 0.0953 | 0.0455 | V | extracted core, OTA and comparator schematic | met |
| seabias_loop: reported: least VDDA - VG over fixed-seed samples, calibrated code (16 samples) | reported | 0.184 to 0.349 | 0.184 to 0.349 | – | V | extracted core, OTA and comparator schematic | reported |
| seabias_loop: reported: replica drain against VDSENSE over fixed-seed samples, calibrated code (16 samples) | reported | -0.436 to 7.02 | -0.436 to 7.02 | – | mV | extracted core, OTA and comparator schematic | reported |

<!-- end of characteristics -->

The datasheet (doc/datasheet.rst) holds the same tables. In signoff/seabias.toml the reference, the trim DAC and the mirror are extracted from their layouts (section 5), and the comparator and the OTA are schematic with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low). Rows with samples are fixed-seed mismatch runs. `make datasheet` renews the tables and the plots from the last run.

The calibration bench runs the whole chain with the logic from a cold boot, with a 1 MHz clock through 1 kohm. The calibrated codes are 29 at tt, 43 at ss_cold and 16 at ff_hot, and the model bench finds the same codes. The trim bench runs the same search as DC steps with a short comparator transient for each decision, on 16 mismatch samples. The LNA current's spread comes from the replica's two minimum-length fingers and is reported, not judged. The wake-up is judged from the sleep state, the operating point with PD high, at the code that the calibration finds at that corner (wake bench), after 40 us of power-down inside a calibrated run (wake_short bench), and after PD pulses of 20 ns, 0.1, 0.3 and 1 us from the operating point with PD low (wake_pulse bench). Power-down grounds the reference's PMOS gates and holds the mirror's gate lines and the replica's drain at VDDA, so the first two start from nearly the same state, and a booster slews the mirror's gate line at about twice I_R. PD also arms the reference's start-up latch within 15 ns, so a PD of any width ends with the latch armed, and a 0.3 us PD pulse inside the search restarts it to the clean boot's code at every corner (calibrate_pd bench). ICAL settles last at every corner, because the off-chip 25 kohm and 10 pF alone take 1.15 us to settle to 1%.

The mirror was sized for a sigma of 0.75% at ss_cold, half the limit. Its 30-sample runs read 0.81% to 0.88% there, which is within the spread of a 30-sample sigma of that target.

The gate line is a two-stage Miller loop whose second stage is the replica. It is judged at the code that the calibration finds at each corner, with VDSENSE at 0.45 V, at the LNA's own drain and at VDDA - 0.95 V, on its margin, the replica drain's offset from VDSENSE, its DC gain and its unity-gain frequency, and at midscale on its margin. signoff/seabias_loop.toml runs the same rows at the two crossings that limit it (ss, 1.62 V, 85 C and ss, 1.98 V, -40 C, both with R and C low). A run of 100 fixed-seed samples at the first (`make loop-samples`) held the replica's drain between -1.8 and 7.0 mV of VDSENSE at 0.45 V. The seabias gate-line loop document gives the analysis behind the rows and their figures.

Every bench was also run at the crossings of process, supply, temperature and passives (`make crossings`, outside CI, 400 runs in 64 minutes on commit ca1d93e), the loops, the start-up and the three wake-ups at all 40. Every row was met there except active_current, which the specification states at the typical corner and which read 306.5 and 303.1 uA at fs and ss, 1.98 V, -40 C, R low. The least margins were the gate-line loop's 59.2 deg at ss, 1.98 V, 85 C, R low, and the wake-up's 1.69 us from the sleep state and 1.70 us after 40 us of power-down at ss, 1.62 V, -40 C, R high, and 1.73 us after a 0.3 us PD pulse at sf, 1.62 V, -40 C, R high, inside the design target of 1.8 us at every crossing. The seabias corner crossings document gives the figures.

Five planted faults are listed as [[fault]] entries, and each is caught in CI. They are a DAC unit whose drain is left off its bus in the layout (LVS of seabias_dac), the reference's start-up injector removed from schematic and layout (reference_startup), one device of the comparator's input pair at half width (calibration_yield_outputs; in a run of the model bench on a patched copy the offset reads -86.25 mV at tt, the model's code moves from 32 to 18 with the transistors', and the outputs' yield falls to 0), HALF never set by the logic (logic_bench), and the gate-line OTA's Miller capacitor at a tenth of its area (ota_unity_gain; the loop crosses unity at 8.5 to 10.9 MHz). A sixth, two sites of the DAC array exchanged so that bit 0 leaves the centre, passes LVS and every row, so tests/test_arrangement.py applies it to a copy of the layout script and checks that the arrangement check of the drawn GDS (layout/arrangement.py) refuses it.

The whole CI run (`.ci/run` on a clean clone with an empty HOME and the shared folder beside it, 8 cores, commit 30d36bb) took 1765 s and ended SIGNOFF PASS on all five configurations, which is over the 20 minutes that CI aims at. Of that, the spec check of signoff/seabias.toml took 1012 s, its planted faults 291 s and the spec check of signoff/seabias_dac.toml 322 s. The run on commit bfaf547 took 1548 s (880 s, 231 s and 280 s), before the wake_pulse bench at the three corners, the PD-pulse boots at ss_cold and ff_hot, and the trim decks' change from KLU to the default solver. The run on commit eaf023f, before the ICALEN-low mode, took 1243 s (690 s, 125 s and 300 s). The recalibrate bench, two searches in one 77 us boot at each CI corner, and its planted fault added about 300 s. The seabias spec check is bound by the ngspice time of its benches over 8 cores. The mirror bench's 93 runs take about 1100 s of it, because the calibration search of each run needs seven operating points with gmin stepping, and the DAC's own configuration needs the same stepping at each of its 64 codes. Newton's method does not follow even a 20 uV step of VDDA on the reference from a converged point, so neither a DC sweep nor a search can continue from the previous solution. Gmin steps of 100 instead of 1000 cut the trim bench by about a quarter, but on the DAC they landed 5 of 17 mismatch samples at ss_cold on a wrong operating point (a step error of 72 LSB), so the DAC and mirror benches keep steps of 1000. The trim bench keeps steps of 100 without KLU, because with KLU one sample at ss_cold (steps of 100) and one at tt (steps of 1000) failed every stepping and hung in ngspice's transient operating point. KLU slowed the logic-driven transients by a factor of more than six. Running the configurations side by side (1675 s), the DAC's configuration on six cores beside the small ones on two (1323 s against 1243 s), and the saturation and PD-pulse boots side by side within their benches all slowed the run, so none was kept. The model bench runs its independent ngspice runs two at a time, which shortens its planted fault's check.

## 3. Unit finger and current density

The density bench biases one nfet_01v8 finger at L = 0.15 um and VDS = 0.5 V, sweeps the drain current density from 10 to 300 uA/um, and fits the four noise parameters at 2.4 GHz from .noise runs with twelve source impedances. The kit's model has its gate resistance switched off, so the bench puts the finger's gate resistance in series with the gate, with its thermal noise. With one poly contact head it is 48.2 ohm per square over W_f / 3L squares plus 145.3 ohm for the contact. The kit's nfet_01v8 runs in ngspice's BSIM4 4.5 code, which has no induced gate noise, so J_opt contains the drain noise and the gate resistance alone, and NFmin is a lower bound.

The gate resistance grows with the finger's width, so J_opt does too (131 uA/um at 0.42 um, 148 uA/um at 0.79 um, 151 uA/um at 1.0 um). The replica carries 60 uA in each of its M = 2 fingers, and W_f = 0.45 um puts it at 133.3 uA/um against J_opt = 132.5 uA/um there, with NFmin = 0.123 dB and a gate resistance of 193.5 ohm (density bench, tt, schematic). Drain noise alone would put J_opt at 68.0 uA/um. The LNA has N = 32 fingers, and its target current is N W_f J_opt = 1.908 mA. doc/density.png shows the sweep.

## 4. Trim range

The untrimmed current at the reset code (midscale, HALF off) is compared below with the DAC's window. The DAC reaches 0.6 to 1.39 times its midscale current, so the target of 20 uA is reachable while the midscale current lies between 14.4 and 33.3 uA. The spare is how far the worst sample's midscale current lies inside those limits.

| Corner | I_R (reference bench, extracted) | midscale ICAL error, 16 samples (trim bench) | spare at the low end | spare at the high end |
|---|---|---|---|---|
| tt | 19.98 uA | -3.2% to 3.1% | 34.3% | 61.7% |
| ss_cold | 17.61 uA | -17.1% to -10.5% | 15.0% | 86.2% |
| ff_hot | 23.27 uA | 14.7% to 21.0% | 59.1% | 37.8% |

The reference delivers I_R = 20 uA at tt, so the DAC's midscale gain is 1 (an input diode of 80 units for a base of 48). The CTAT term of the reference narrows the spread of I_R over the corners to 1.32:1 and holds its drift from 0 to 85 C within 0.8% peak to peak (reference bench, extracted reference). The window leaves at least 15% to spare at each end, more than the 5% required.

## 5. Layout

layout/seabias_core.py draws the reference, the trim DAC and the mirror with klayout.db from the kit's layer rules, with a fixed floorplan for each block, device terminals on met1, a met2 bus for each net over each row, and met3 trunks and ports. `make layout` writes build/gds, and `make layout-png` renews the pictures in doc/. Each block passes the kit's KLayout DRC deck and Magic's full rules with no error, and matches its schematic in LVS.

| Block | Size | Matching drawn |
|---|---|---|
| seabias_ref | 151.0 x 59.5 um | MN1 at the centre of a 3 x 3 common-centroid array with the eight MN2 units, the sixteen PMOS mirror units in one row with dummies, R1 and R2 as 49 strips of 8.65 um side by side with a dummy at each end |
| seabias_dac | 127.2 x 164.4 um | the 193 units in one common-centroid array of 5 x 39 sites inside a ring of dummies, bit 0 at the centre with the half cell either side, eight tap columns 18 um apart |
| seabias_mirror | 81.1 x 57.0 um | the twelve units in one row with ICAL and IOUT1 to IOUT4 beside the input and a dummy at each end, the cascodes in a second row in the same order, n-taps above and below the unit row |

The pictures are doc/seabias_ref_layout.png, doc/seabias_dac_layout.png and doc/seabias_mirror_layout.png.

## 6. Model and logic

model/seabias_model.py computes I_T = g I_R (B + code + HALF/2) / D, runs the search as the logic does, and draws 100,000 mismatch samples of the DAC units, the mirror units, the replica, the comparator's offset and the precision resistor. The model bench (benches/model.py) takes every parameter from block runs at the corner that it judges, with each sigma from many instances in one deck, and compares the model's code with a transistor-level search in the same bench. The datasheet lists its parameters and runs.

The SAR logic (rtl/seabias_sar.sv) has a self-checking testbench around a behavioural chain (benches/sar_bench.sv) and a reset test (benches/sar_reset.sv), both in Icarus. benches/sar_flow.py takes it through the kit's stock OpenROAD flow for sky130hd (rtl/flow) and times the routed design at the library's slow and fast corners with 5% derates (`make flow`).

## 7. Tools

signoff is the project's sign-off tool and must be installed (it is on this machine's PATH). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The benches also need ngspice with XSPICE d_cosim, Verilator, Icarus Verilog, the sky130A kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys, and Python 3 with numpy, scipy, pytest, matplotlib and klayout. The layout script runs on the klayout Python module, and signoff's DRC, LVS and extraction use KLayout, Magic and Netgen.

To set up a fresh machine and run the main job, the cold-boot calibration at tt:

```
python3 -m pip install numpy scipy pytest matplotlib klayout && make
```

To run the tests, pytest and `signoff run` on each configuration in signoff/:

```
make test
```

CI runs `.ci/run`, which installs the Python packages, runs `make clean` and `make test`, prints its own time and then signoff/pending.
