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
| reference | ip/seabias_ref.sp | beta multiplier on res_high_po near weak inversion with a CTAT term, start-up latch, PD header |
| trim DAC | ip/seabias_dac.sp | I_T = g I_R (48 + code + HALF/2) / 80 with g = 2, 112 unit instances and a half unit |
| comparator | ip/seabias_cmp.sp | low-Vt PMOS preamplifier, StrongARM latch, set-reset output |
| gate-line OTA | ip/seabias_ota.sp | PMOS-input first stage, replica of M = 2 unit fingers as second stage, 2 pF Miller capacitor, VG start-up follower |
| mirror | ip/seabias_mirror.sp | low-voltage PMOS cascode, eleven 20 uA units: ICAL, six for I_REP, IOUT1 to IOUT4 |
| SAR logic | rtl/seabias_sar.sv | search, code register, restart flag and strobe, run in ngspice through d_cosim and Verilator |
| top | ip/seabias.sp | seabias_core (analog blocks) and seabias (core and logic) |

## 2. Results

The figures below come from the CI run of `signoff run signoff/seabias.toml` on the schematic (junction areas and estimated wire loads, no layout). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low). Rows with samples are fixed-seed mismatch runs.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| calibrated bias error, IOUT1 to IOUT4 and LNA | at most 4% | 0.21% | 0.62% | 0.89% | calibrate |
| cycles from reset release to DONE | at most 80 | 31 | 31 | 31 | calibrate |
| trimmed ICAL error, 16 samples | -4% to 4% | -0.66% to 0.60% | -0.56% to 0.79% | -0.67% to 0.91% | trim |
| ICAL error before trim, 16 samples | reported | -3.6% to 2.5% | -17.8% to -11.5% | 14.6% to 20.8% | trim |
| LNA current error, sigma of 16 samples | reported | 7.8% | 8.0% | 7.9% | trim |
| wake-up settling to 1% | at most 2 us | 1.46 us | 1.46 us | 1.42 us | wake |
| IOUT1 against IOUT4, sigma of 30 samples | at most 1.5% | 0.79% | 0.96% | 0.68% | mirror |
| power-down supply current | at most 100 nA | 0.49 nA | 0.50 nA | 2.18 nA | supply |
| active supply current less outputs | at most 300 uA | 227 uA | not judged | not judged | supply |
| gate-line phase margin, worst of three VDSENSE levels | at least 45 deg | 63.1 deg | 60.5 deg | 66.3 deg | ota |
| reference start-up, ramps and PD release | 1 | 1 | 1 | 1 | startup |
| comparator tail headroom, inputs at 0.5 V | at least 0.15 V | 0.51 V | 0.22 V | 0.79 V | comparator |
| comparator offset, sigma of 30 samples | reported, 1 mV budget | 1.54 mV | 1.55 mV | 1.67 mV | comparator |
| code after a 0.3 us PD pulse in the MSB trial, against a clean boot | at most 1 LSB | 0 LSB | not judged | not judged | calibrate_pd |
| output against thresholds 0.3 and 0.7 LSB above codes 3 and 60 | -0.5 to 0.5 LSB | -0.23 to 0.17 LSB | not judged | not judged | trim_half |

The calibration bench runs the whole chain with the logic from a cold boot, with a 1 MHz clock through 1 kohm. The calibrated codes are 32 at tt, 45 at ss_cold and 19 at ff_hot. The trim bench runs the same search as DC steps with a short comparator transient for each decision, on 16 mismatch samples. The comparator's offset is above its 1 mV budget, which the trim results above absorb. The LNA current's spread comes from the replica's two minimum-length fingers and is reported, not judged.

The whole CI run (`.ci/run` on a clean clone, 8 cores) took 194 s and 253 s in two runs, of which the spec check took 185 s and 238 s.

The model rows, the logic bench, the reset test, the SAR flow, the layout and the planted faults are not built yet. signoff/pending lists them, and CI prints that list.

## 3. Unit finger and current density

The density bench biases one nfet_01v8 finger at L = 0.15 um and VDS = 0.5 V, sweeps the drain current density from 10 to 300 uA/um, and fits the four noise parameters at 2.4 GHz from .noise runs with twelve source impedances. The density of minimum NFmin is J_opt = 76.2 uA/um (density bench, tt, schematic). The optimum is flat with finger width (72 to 81 uA/um from 0.6 to 3 um), so the finger width is set by the replica. With I_REP = 6 x 20 uA = 120 uA and M = 2 fingers, W_f = 0.79 um puts the replica at 75.9 uA/um, 0.4% below J_opt. The LNA has N = 16 M = 32 fingers, and its target current is N W_f J_opt = 1.927 mA.

The kit's nfet_01v8 model has no gate resistance and no induced gate noise, so NFmin (0.045 dB) is a lower bound that only locates the optimum.

## 4. Trim range

The untrimmed current at the reset code (midscale, HALF off) is compared below with the DAC's window. The DAC reaches 0.6 to 1.39 times its midscale current, so the target of 20 uA is reachable while the midscale current lies between 14.4 and 33.3 uA. The spare is how far the worst sample's midscale current lies inside those limits.

| Corner | I_R (reference bench) | midscale ICAL error, 16 samples (trim bench) | spare at the low end | spare at the high end |
|---|---|---|---|---|
| tt | 9.99 uA | -3.6% to 2.5% | 33.7% | 62.6% |
| ss_cold | 8.83 uA | -17.8% to -11.5% | 14.0% | 88.3% |
| ff_hot | 11.62 uA | 14.6% to 20.8% | 59.0% | 37.9% |

The CTAT term of the reference narrows the spread of I_R over the corners to 1.32:1, against 1.85:1 for its PTAT part alone, and holds its drift from 0 to 85 C within 0.3% (reference bench). The midscale gain g = 2 (an input diode of 40 units) leaves at least 14% to spare at each end of the window, more than the 5% required, so it is kept.

## 5. Tools

signoff is the project's sign-off tool and must be installed (it is on this machine's PATH). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The benches also need ngspice with XSPICE d_cosim, Verilator, the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib.

To set up a fresh machine and run the main job, the cold-boot calibration at tt:

```
python3 -m pip install numpy scipy pytest matplotlib && make
```

To run the tests, pytest and `signoff run` on each configuration in signoff/:

```
make test
```

CI runs `.ci/run`, which installs the Python packages, runs `make clean` and `make test`, prints its own time and then signoff/pending.
