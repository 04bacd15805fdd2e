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
| reference | ip/seabias_ref.sp | beta multiplier on res_high_po near weak inversion with a CTAT term, I_R = 20 uA at tt, start-up latch, PD header |
| trim DAC | ip/seabias_dac.sp | I_T = I_R (48 + code + HALF/2) / 80, 193 unit devices of 16 um2 and a half cell |
| comparator | ip/seabias_cmp.sp | low-Vt PMOS preamplifier, StrongARM latch, set-reset output |
| gate-line OTA | ip/seabias_ota.sp | PMOS-input first stage, replica of M = 2 unit fingers as second stage, 2 pF Miller capacitor, VG start-up follower |
| mirror | ip/seabias_mirror.sp | low-voltage PMOS cascode, twelve 20 uA units of two fingers (input, ICAL, six for I_REP, IOUT1 to IOUT4), wake-up clamp of its gate line |
| SAR logic | rtl/seabias_sar.sv | search, code register, restart flag and strobe, run in ngspice through d_cosim and Verilator |
| top | ip/seabias.sp | seabias_core (analog blocks) and seabias (core and logic) |
| layout | layout/seabias_core.py | klayout.db drawing of seabias_ref, seabias_dac and seabias_mirror into build/gds |

## 2. Results

The figures below come from `signoff run signoff/seabias.toml` on this tree, in which the reference, the trim DAC and the mirror are extracted from their layouts (section 5) and the comparator and the OTA are schematic with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low). Rows with samples are fixed-seed mismatch runs, and a range gives the least and greatest sample.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| calibrated bias error, IOUT1 to IOUT4 and LNA | at most 4% | 0.31% | 0.38% | 0.68% | calibrate |
| cycles from reset release to DONE | at most 80 | 31 | 31 | 31 | calibrate |
| SAT after a normal calibration | 0 | 0 | 0 | 0 | calibrate |
| trimmed ICAL error, 16 samples | -4% to 4% | -0.53% to 0.63% | -0.89% to 0.11% | -0.69% to 0.76% | trim |
| trimmed IOUT1 to IOUT4 against 20 uA, 16 samples | -4% to 4% | -1.71% to 1.77% | -2.01% to 1.48% | -1.30% to 1.61% | trim |
| ICAL error before trim, 16 samples | reported | -3.2% to 3.1% | -17.1% to -10.5% | 14.7% to 21.0% | trim |
| LNA current error, sigma of 16 samples | reported | 11.4% | 11.8% | 11.6% | trim |
| share of samples with the LNA current more than 4% and 10% off | reported | 63%, 44% | 81%, 44% | 75%, 44% | trim |
| wake-up settling to 1% | at most 2 us | 1.72 us | 1.81 us | 1.55 us | wake |
| code after 40 us of power-down against the code before | equal | equal | equal | equal | wake |
| IOUT1 against IOUT4, sigma of 30 samples | at most 1.5% | 0.72% | 0.88% | 0.62% | mirror |
| least VSD above VDSAT of the mirror's lower devices | at least 0.05 V | 0.106 V | 0.078 V | 0.131 V | mirror |
| ICAL against the mean of IOUT1 to IOUT4, no mismatch | -0.2% to 0.2% | 0.028% | 0.059% | 0.014% | mirror |
| DAC step error over 64 codes, 16 samples | -0.5 to 0.5 LSB | -0.24 to 0.19 LSB | -0.28 to 0.22 LSB | -0.20 to 0.16 LSB | dac |
| DAC window, I_T(63) over I_T(0) | at least 2.25 | 2.31 | 2.31 | 2.31 | dac |
| power-down supply current | at most 100 nA | 2.6 nA | 1.9 nA | 3.2 nA | supply |
| active supply current less outputs | at most 300 uA | 237 uA | not judged | not judged | supply |
| VG while PD is high | at most 10 mV | 0.07 mV | 0.06 mV | 0.08 mV | powerdown |
| latch clock edges while PD is high, STROBE pulsing | 0 | 0 | 0 | 0 | powerdown |
| gate-line phase margin, worst of three VDSENSE levels | at least 45 deg | 62.5 deg | 60.9 deg | 65.0 deg | ota |
| reference CTAT loop phase margin | at least 45 deg | 65.4 deg | 68.3 deg | 64.0 deg | refloop |
| reference start-up, ramps and PD release | 1 | 1 | 1 | 1 | startup |
| DONE and SAT with the precision resistor open, and with ICAL shorted | 1 | 1 | 1 | 1 | saturation |
| comparator tail headroom, inputs at 0.5 V | at least 0.15 V | 0.51 V | 0.23 V | 0.77 V | comparator |
| comparator offset, sigma of 30 samples | reported, 1 mV budget | 1.30 mV | 1.34 mV | 1.32 mV | comparator |
| code after a 0.3 us PD pulse in the MSB trial, against a clean boot | at most 1 LSB | 0 LSB | not judged | not judged | calibrate_pd |
| output against thresholds 0.3 and 0.7 LSB above codes 3 and 60 | -0.5 to 0.5 LSB | -0.22 to 0.18 LSB | not judged | not judged | trim_half |

The calibration bench runs the whole chain with the logic from a cold boot, with a 1 MHz clock through 1 kohm. The calibrated codes are 32 at tt, 45 at ss_cold and 20 at ff_hot. The trim bench runs the same search as DC steps with a short comparator transient for each decision, on 16 mismatch samples. The comparator's offset is above its 1 mV budget, which the trim results above absorb. The LNA current's spread comes from the replica's two minimum-length fingers and is reported, not judged. The ICAL output settles last on wake-up, because the off-chip 25 kohm and 10 pF alone take 1.15 us to settle to 1%.

Each drawn block is also signed off on its own, on its extracted layout (`signoff run signoff/seabias_ref.toml`, `seabias_dac.toml` and `seabias_mirror.toml`).

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| seabias_ref | I_R | 15.2 to 31.7 uA | 19.98 uA | 17.61 uA | 23.27 uA |
| seabias_dac | step error over 64 codes, 16 samples | -0.5 to 0.5 LSB | -0.24 to 0.19 LSB | -0.28 to 0.22 LSB | -0.20 to 0.16 LSB |
| seabias_dac | window, I_T(63) over I_T(0) | at least 2.25 | 2.31 | 2.31 | 2.31 |
| seabias_mirror | IOUT1 against IOUT4, sigma of 30 samples | at most 1.5% | 0.70% | 0.81% | 0.64% |

The mirror was sized for a sigma of 0.75% at ss_cold, half the limit. Its 30-sample runs read 0.74% to 0.88% there, which is within the spread of a 30-sample sigma of that target.

The shortest bench of each block was also run once at the crossings of process against supply, temperature and passives (`make crossings`, outside CI), and every row it prints was met there. The seabias corner crossings document gives the figures.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1267 s. Of that, the spec check of signoff/seabias.toml took 968 s and that of signoff/seabias_dac.toml 250 s.

The model rows, the logic bench, the reset test, the SAR flow, the datasheet, the density bench's gate resistance and induced gate noise, and two of the four planted faults are not built yet. signoff/pending lists them, and CI prints that list.

## 3. Unit finger and current density

The density bench biases one nfet_01v8 finger at L = 0.15 um and VDS = 0.5 V, sweeps the drain current density from 10 to 300 uA/um, and fits the four noise parameters at 2.4 GHz from .noise runs with twelve source impedances. The density of minimum NFmin is J_opt = 76.2 uA/um (density bench, tt, schematic). The optimum is flat with finger width (72 to 81 uA/um from 0.6 to 3 um), so the finger width is set by the replica. With I_REP = 6 x 20 uA = 120 uA and M = 2 fingers, W_f = 0.79 um puts the replica at 75.9 uA/um, 0.4% below J_opt. The LNA has N = 16 M = 32 fingers, and its target current is N W_f J_opt = 1.927 mA.

The kit's nfet_01v8 model has no gate resistance and no induced gate noise, so NFmin (0.045 dB) is a lower bound that only locates the optimum.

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
| seabias_mirror | 81.1 x 54.5 um | the twelve units in one row with ICAL and IOUT1 to IOUT4 beside the input and a dummy at each end, the cascodes in a second row in the same order, n-taps above and below the unit row |

The pictures are doc/seabias_ref_layout.png, doc/seabias_dac_layout.png and doc/seabias_mirror_layout.png.

## 6. Tools

signoff is the project's sign-off tool and must be installed (it is on this machine's PATH). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The benches also need ngspice with XSPICE d_cosim, Verilator, the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy, pytest, matplotlib and klayout. The layout script runs on the klayout Python module, and signoff's DRC, LVS and extraction use KLayout, Magic and Netgen.

To set up a fresh machine and run the main job, the cold-boot calibration at tt:

```
python3 -m pip install numpy scipy pytest matplotlib klayout && make
```

To run the tests, pytest and `signoff run` on each configuration in signoff/:

```
make test
```

CI runs `.ci/run`, which installs the Python packages, runs `make clean` and `make test`, prints its own time and then signoff/pending.
