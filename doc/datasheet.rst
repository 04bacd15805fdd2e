=================
seabias datasheet
=================

1. Description
==============

seabias is a self-calibrating bias generator for the 2.4 GHz radio of a low-power microcontroller, on SKY130. At cold boot it trims its reference current once against an off-chip 25 kohm 0.1% resistor and a 0.5 V reference, and then holds the trim code through every power-down. A wake-up restarts only the analog blocks, and the LNA's bias is restored within 2 us.

The LNA is biased by constant current density. Its gate line is driven by a replica built from the LNA's own nfet_01v8 unit finger, so the LNA runs at the density of minimum noise figure at every corner. The IP also sources four 20 uA bias currents to the rest of the radio.

The signal flow is shown in the block diagram below.

::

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

The blocks and their functions are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - reference
     - Beta multiplier on res_high_po near weak inversion, with a CTAT term, a start-up latch that PD arms, and a PD header. It delivers I_R = 20 uA at tt.
   * - trim DAC
     - I_T = I_R (48 + code + HALF/2) / 80, from 193 unit devices of 16 um2 and a half cell.
   * - comparator
     - Low-Vt PMOS preamplifier, StrongARM latch and set-reset output, fired by STROBE.
   * - gate-line OTA
     - Low-Vt PMOS-input symmetric first stage with cascoded NMOS mirrors, the replica (M = 2 unit fingers) as its second stage, a 3.2 pF Miller capacitor behind a 12 kohm nulling resistor, a VG start-up follower, and the replica's drain held at VDDA in power-down.
   * - mirror
     - Low-voltage PMOS cascode with twelve 20 uA units (input, ICAL, six for I_REP, IOUT1 to IOUT4), a wake-up clamp and a wake-up slew booster on its gate line. ICAL's cascode takes its gate from IBMIR through a switch, and with the mirror's input ICALON low that gate is held at VDDA, so ICAL's pin carries only leakage. The logic's ICAL_ON drives ICALON.
   * - SAR logic
     - Successive-approximation search, code register, restart flag and strobe, in SystemVerilog.

2. Pins
=======

The top cell seabias has the pins below. VDDA and VSSA are one supply domain for the analog blocks and the logic.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.62 to 1.98 V. The trim holds at the supply of calibration. A move of VDDA across its range after calibration takes the current through the precision resistor outside 4%, so a changed supply calls for a new calibration through RST_N.
   * - VSSA
     - ground
     - Ground of the analog blocks and the logic
   * - CLK
     - input
     - 1 MHz calibration clock. It may stop while PD is high.
   * - RST_N
     - input
     - Cold-boot reset, active low and asynchronous. Its release starts the search.
   * - PD
     - input
     - Power-down, active high and asynchronous. The code is kept, the comparator is gated and VG is grounded.
   * - ICAL
     - output
     - Copy of I_T into the off-chip 25 kohm 0.1% resistor, on while PD is low. The pin, with its pad, board and resistor, may carry at most 10 pF, because that pole alone takes 1.15 us of the 2 us wake-up.
   * - VREFCAL
     - input
     - 0.5 V calibration reference, fed through 1 kohm
   * - VDSENSE
     - input
     - LNA drain, sensed through 50 kohm, from 0.45 V to VDDA - 0.95 V. Below 0.45 V the unit finger at J_opt is in triode at ss and 85 C. The top is set by the input pair's tail headroom.
   * - VG
     - output
     - Gate line, with 10 pF to VSSA at the LNA and a 5 kohm choke into the LNA's gate
   * - IOUT1 to IOUT4
     - output
     - 20 uA each, sourced into nfet_01v8 mirror loads
   * - DONE
     - output
     - High once the code is latched
   * - SAT
     - output
     - High when the final check finds the target outside the DAC's range
   * - ICALEN
     - input
     - High keeps ICAL on after DONE, and every row of the specification is judged so. Low turns ICAL off once DONE is high. ICAL is on whenever the search runs.

3. Unit finger and current density
==================================

The replica and the LNA are built from one unit finger, an nfet_01v8 of L = 0.15 um and width W_f. The density bench biases that finger at VDS = 0.5 V, sweeps the drain current density J from 10 to 300 uA/um, and fits the four noise parameters at 2.4 GHz from .noise runs with twelve source impedances at each density. The density of minimum NFmin is J_opt.

The kit's nfet_01v8 card has its own gate resistance switched off, so the bench puts a resistor in series with the gate, and .noise includes its thermal noise. With one poly contact head, the finger's gate resistance is the poly of the finger (48.2 ohm per square, over W_f / 3L squares) plus one licon on poly (145.3 ohm), which gives 193.5 ohm at W_f = 0.45 um. Induced gate noise is not included, because the kit's nfet_01v8 runs in ngspice's BSIM4 4.5 code, which has none. J_opt therefore contains the drain noise and the gate resistance's thermal noise, and NFmin is a lower bound.

The run of the density bench at tt on the schematic (``signoff sim signoff/seabias.toml density --corner tt``, W_f = 0.45 um) gave J_opt = 132.5 uA/um with NFmin = 0.123 dB. Drain noise alone would put the optimum at 68.0 uA/um. The replica carries I_REP = 6 x 20 uA = 120 uA in M = 2 fingers, so at W_f = 0.45 um it runs at 133.3 uA/um, 0.65% above J_opt. The LNA has N = 32 fingers, and its target current is N W_f J_opt = 1.908 mA. The figures of the last full run are the rows unit_finger_density and unit_finger_nfmin of section 4.

.. figure:: density.png
   :width: 600px

   NFmin of the unit finger against drain current density, with the gate resistance and with drain noise alone (density bench, tt, schematic, from the run named in the plot).

4. Electrical characteristics
=============================

Every figure below comes from ``signoff run`` on each configuration in signoff/. The corners of that run are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDDA
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

The reference, the trim DAC and the mirror are extracted from their layouts in every bench, and the comparator and the OTA are simulated as schematic with junction areas and estimated wire loads. The source column names what each figure was simulated on. A bench of the whole chain reads "extracted core, OTA and comparator schematic", a bench that holds only drawn blocks reads "extracted layout", the model bench reads "model", and the logic's benches read "RTL" or "routed netlist". Rows with samples are fixed-seed mismatch runs. A reported row gates nothing.

The characteristics are listed in the tables below, which doc/datasheet.py generates from the last run (``make datasheet``).

.. include:: characteristics.rst

5. Trim range
=============

The trim DAC gives I_T = I_R (48 + code + HALF/2) / 80, so midscale (code 32, HALF off) passes I_R at unit gain. Code 0 gives 0.6 I_R and code 63 gives 1.39 I_R. The 20 uA target can therefore be reached while the untrimmed I_R lies between 14.4 and 33.3 uA. The reference's own row (seabias_ref in section 4) holds I_R between 15.2 and 31.7 uA on the extracted layout, which keeps 5% inside each end of that window.

The CTAT term of the reference narrows the spread of I_R over the corners and flattens its drift after calibration. The spread of the current before trim, over mismatch samples at each corner, is the reported row pretrim_spread, and the DAC's window and step error are the rows dac_window (whole chain) and the step row of seabias_dac (extracted layout, alone).

6. Calibration and wake-up
==========================

At cold boot the logic holds the code at midscale while RST_N is low. RST_N is released through two flip-flops, and the logic waits 8 cycles for the analog start-up. It then tries the bits from B5 down to B0, three cycles a trial. Each trial sets its bit, waits two cycles for the ICAL node (25 kohm with about 10 pF) to settle, and fires the comparator once through STROBE. A high CMP means that I_T is too large and clears the bit. A final check at the chosen code with HALF on sets SAT when the target lies outside the DAC's range, and DONE then rises. The number of clock cycles from the release of RST_N to DONE, measured on the whole chain, is the row calibration_cycles.

The search keeps the largest code whose current lies below the target, and HALF, on after DONE, moves the output by half an LSB, so the result lands within half an LSB of the target. A PD pulse before DONE sets a restart flag asynchronously, and the search restarts from midscale with its 8-cycle wait once PD falls.

The trim holds at the supply of calibration. The reference's output device XMPIR has no cascode, so I_R moves with VDDA while the code is held, and a move of VDDA across its range after calibration takes the current through the precision resistor outside 4%. A changed supply therefore calls for a new calibration through RST_N.

The logic also drives two gates for the core. CMP_PD is high while the restart flag or DONE is high, which covers PD, RST_N low and the two release edges, so the comparator and its bias copy are on only while the search runs. The comparator takes CMP_PD as its power-down, and a transmission gate then cuts its bias pin off its diode, so the reference's 5 uA copy has no path and stops. ICAL_ON is ICALEN or not DONE, so ICAL stays on through every search and, with ICALEN low, goes off once DONE is high. ICAL_ON drives the switch of ICAL's cascode in the mirror. A restart by RST_N turns both back on for the new search.

The two modes after DONE are listed below, with the figures of the supply, recalibrate and wake benches (``signoff sim`` at each CI corner on the code of commit e3ac4c1, extracted core, OTA and comparator schematic).

.. list-table::
   :header-rows: 1

   * - Mode after DONE
     - Off
     - VDDA current saved (tt / ss_cold / ff_hot)
     - Rows
   * - ICALEN high (default)
     - comparator and its bias copy
     - 24.5 / 20.2 / 30.3 uA
     - comparator_off_saving; every row of the specification is judged in this mode
   * - ICALEN low
     - the same, and ICAL's unit
     - a further 19.97 / 19.90 / 19.94 uA
     - icalen_low_code, icalen_low_sat, icalen_low_search_ical, icalen_low_ical_off, icalen_low_saving, wake_icalen_low_settling

The recalibrate bench boots with ICALEN low, reads ICAL's pin after DONE (under 0.3 nA at every corner), raises ICALEN, and restarts the search with RST_N. The code and SAT of both searches agree at every corner (29, 43 and 16 at tt, ss_cold and ff_hot). With ICAL's unit off the other outputs settle from the sleep state within 1.33 us at ss_cold. The supply row active_current is taken while the comparator strobes, which is the larger current.

.. figure:: calibration.png
   :width: 600px

   Code on B0 to B5 and ICAL during a cold-boot calibration at tt, with the clock at 1 MHz through 1 kohm (calibrate bench, extracted core, OTA and comparator schematic).

While PD is high every analog block is off, VG is grounded and the code is held. The reference's PMOS gates are grounded, so its switched rail VDDI empties through them, and the mirror's gate lines and the replica's drain are held at VDDA. PD also arms the reference's start-up latch through XMSA, whose node ST reaches 1.2 V within 15 ns at ss_cold, as fast as the PD switches empty the core, so a wake-up after a PD of any width starts with the latch armed. After a PD of 2 us or more the wake-up is that of a long sleep (ICAL in 1.70 us against 1.69 us at ss_cold), and a shorter PD leaves part of the chain nearer its operating point. The wake bench starts its transient from the operating point with PD high, which is the state of a long sleep, at the code that the calibration search finds at that corner. The wake_short bench times the wake-up after 40 us of power-down inside a calibrated run with the logic, and it also shows that the code is retained. The wake_pulse bench times it after PD pulses of 20 ns, 0.1, 0.3 and 1 us from the operating point with PD low at the same code (row wake_pulse_settling). The calibrate_pd bench puts a 0.3 us PD pulse into the MSB trial of a cold boot at every corner, and the search restarts to the clean boot's code (rows pd_pulse_code and pd_pulse_trim). The LNA's drain drifts up through its cascode during a power-down (row wake_drain_drift).

PD widths of 5 ns to 4 us were also run at ss_cold, outside CI (wake_pulse deck with the pulse widened, extracted core, commit 4b3f2a4). Every output settled within 1.71 us at every width, the slowest after 0.2 and 0.3 us. IOUT1 to IOUT4 settled in 1.25 and 1.33 us after 0.15 and 0.2 us of PD, over their design target of 1.2 us, and in 1.15 and 1.03 us after 0.1 and 0.3 us. The cause of that hump was not traced.

When PD falls, the reference restarts with its mirror on. While it starts, a clamp passes charge from the mirror's gate line, which starts at VDDA, into the DAC's gate line, which starts at VSSA, until the first is a threshold above the second, so each moves towards its level at once. A booster then pulls the mirror's gate line down with about twice I_R until a small copy of a unit carries I_R / 10, after which the DAC's own current finishes the step. A source follower from the replica drain to VG charges the gate line until the loop takes over. The settling time is taken on the LNA current, ICAL and IOUT1 to IOUT4, each against its own settled value at the same code. ICAL settles last at every corner, because the off-chip 25 kohm and 10 pF alone take 1.15 us to settle to 1%. The settling times and overshoots are the wake rows of section 4. The design target is 1.8 us for every output and 1.2 us for IOUT1 to IOUT4 with under 5% overshoot, and the rows wake_outputs_settling and wake_outputs_overshoot hold the latter two from both states.

.. figure:: wakeup.png
   :width: 600px

   LNA current, IOUT1 to IOUT4 and ICAL from the sleep state at tt and ss_cold, timed from PD falling (wake bench, extracted core, OTA and comparator schematic).

7. Gate-line loop
=================

The gate line is a two-stage Miller loop whose second stage is the replica itself. The first stage is a symmetric OTA with a low-Vt PMOS input pair on a 15 uA tail, NMOS mirrors with cascodes that hold each output at its diode's VGS, and a PMOS output device of W/L 60 that keeps its current within 0.13 V of VDDA. The Miller capacitor (3.2 pF) runs from the replica's drain to VG behind a 12 kohm res_high_po, which lies above 1/gm of the replica at every corner and so turns the capacitor's zero into a left-half-plane one near the replica's second pole. The seabias gate-line loop document gives the analysis, with its poles, zeros and offset at each corner.

The loop is judged at the code that the calibration finds at each corner, with VDSENSE at 0.45 V, at the LNA's own drain and at VDDA - 0.95 V, in the whole chain (ota bench). Its rows are in section 4: the margin at least 55 deg, the replica's drain within 10 mV of VDSENSE, the DC gain at least 90 times the replica's own gain, the unity-gain frequency between 1.5 and 7.5 MHz, and at least 45 deg at the midscale code that the search starts from. signoff/seabias_loop.toml runs the same bench at the two crossings that limit the loop (ss, 1.62 V, 85 C and ss, 1.98 V, -40 C, both with R and C low) and reports the least VDDA - VG and the offset over 16 fixed-seed samples at the first. A run of 100 fixed-seed samples there (``make loop-samples``) is recorded in the gate-line loop document.

8. SAR logic
============

The search logic (rtl/seabias_sar.sv) is checked in three ways, each a command bench of signoff/seabias.toml with its rows in section 4.

The self-checking testbench (benches/sar_bench.sv, in Icarus) surrounds the logic with a behavioural chain. The code and HALF set a current level, the ICAL node follows it with a time constant of 250 ns, and a latch decides 20 ns after each STROBE edge and holds CMP. The checks are grouped as in the table below, and the bench prints the number that failed.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Group
     - Check
     - Checks
   * - code
     - final code with the threshold at every code from 0 to 63 and at 0.25, 0.5 and 0.75 LSB above it, and beyond both ends
     - 284
   * - sat
     - SAT against the final check's rule, on the same boots
     - 284
   * - done
     - DONE rises once, on the expected rising edge of CLK
     - 540
   * - half
     - HALF low at the six trial strobes, high at the check and after DONE
     - 4880
   * - strobe
     - seven strobes in a search, none while PD is high
     - 1104
   * - trial
     - the code under trial at every strobe
     - 4340
   * - settle
     - ICAL within 1/128 LSB of its final level at every decision
     - 4340
   * - hold
     - outputs unchanged after DONE through PD pulses of 0.3 and 5 us, with CLK running, stopped low and stopped high
     - 588
   * - restart
     - code and SAT after a 0.3 us PD pulse at four places in each of the cycles 0 to 31, on both clock phases
     - 512
   * - cmp_pd
     - CMP_PD low in the wait and at every strobe, high 1 ns after PD rises and unchanged after DONE through every PD pulse
     - 5492
   * - ical_on
     - ICAL_ON high in reset, in the wait and at every strobe, and equal to ICALEN after DONE as ICALEN is toggled both ways
     - 7184

ICALEN changes every second boot, so each kind of boot runs at both levels.

Note that the final check sets SAT for every threshold below 0.5 LSB, not only below 0, because it compares the code with HALF on. The testbench expects that.

The reset test (benches/sar_reset.sv, in Icarus) starts six instances from the all-unknown state and counts the unknown output bits after RST_N is asserted, with PD high and CLK held low, held high or never driven, and with PD low and CLK running. It checks 58 samples of the twelve outputs. ICALEN is low on the instance whose search reaches DONE, where ICAL_ON then depends on DONE alone.

The flow script (benches/sar_flow.py) runs the stock OpenROAD flow for sky130hd on the logic and times the routed design at the library's slow corner (ss, -40 C, 1.60 V) and fast corner (ff, 100 C, 1.95 V), one corner at a time, on the flow's extracted parasitics. CLK is constrained at 1 MHz with 5% early and late derates on cells and nets. CMP and the outputs get half a period on each side, because CMP is sampled two cycles after STROBE and the outputs hold a static code. ICALEN reaches ICAL_ON through one gate and shares that output's half period, so it is given a quarter period. RST_N and PD act without a clock, so their paths are bounded at 20 ns and their removal is not timed. The design has 25 flip-flops. Note that the flow extracts one nominal set of parasitics, which both corners share. The leakage is read from the typical Liberty.

9. Model, yield and drift
=========================

The model (model/seabias_model.py) follows the trim path. The DAC gives I_T = g I_R (B + code + HALF/2) / D with D = 80, and ICAL is a fixed ratio of I_T into the 25 kohm resistor. The comparator trips when ICAL develops more than 0.5 V plus its offset, and the search runs as the logic runs it, MSB first, with HALF on after the last trial. The delivered currents are IOUT1 to IOUT4, each a mirror unit, and the LNA current, which is (N/M) times I_REP through the replica.

The model bench (benches/model.py) takes every parameter from block runs at the corner that it judges, through the same device models and netlists as the other benches. The parameters and the runs that give them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - I_R, g, B, HALF's weight, ICAL / I_T
     - reference, DAC and mirror in place with ammeters, operating points at nine codes with HALF off and three with HALF on
   * - the same against temperature
     - DC sweeps from 0 to 85 C at codes 0 and 63
   * - IOUT, I_REP and LNA ratios
     - one mirror fed with I_T, its I_REP into the OTA and replica, and the bench LNA on VG
   * - mirror unit and replica sigma
     - 40 such chains in one deck with the kit's mismatch switched on
   * - DAC unit sigma
     - 64 units at the DAC's gate voltage in one deck with mismatch
   * - comparator offset and its sigma
     - a successive-approximation search on INP, 0.25 mV resolution, on one comparator without mismatch and on 24 with mismatch in one deck

The model draws 100,000 mismatch samples with a fixed seed. Each draw has its own DAC groups (each group's sigma falls as the square root of its unit count), mirror units, replica, comparator offset and precision resistor (uniform within 0.1%), and runs its own search. The bench also runs the transistor-level trim search of the trim bench at the same corner, without mismatch, and prints the difference of the two codes.

The model bench prints the figures below, and section 4 holds their values.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - code_delta_lsb
     - calibrated code of the model against the transistor-level search at the same corner (row model_agreement)
   * - drift_pct
     - worst drift of the trimmed ICAL from 0 to 85 C, with the code found at 27 C (row temperature_drift)
   * - yield_pct
     - share of draws with ICAL and IOUT1 to IOUT4 within 4% and SAT low, which is what the calibration controls (rows calibration_yield and calibration_yield_outputs)
   * - lna_yield_4pct, lna_yield_10pct
     - share of draws with the LNA current within 4% and within 10% of its target, reported apart (rows calibration_yield_lna and calibration_yield_lna_wide)
   * - offset_sigma_mv
     - comparator offset sigma over 24 instances with mismatch (row comparator_offset_sigma, at most 1 mV)
   * - iout_noise_na, vg_noise_uv
     - IOUT1's current noise and VG's voltage noise from 1 kHz to 10 MHz

ngspice has no periodic noise analysis, so the noise figures come from .noise at the operating point with the code held and the comparator idle. They are an estimate for the clocked chain.

The LNA current is held to the replica's own mismatch, which the trim cannot remove. Its yield is therefore low, and the outputs' yield is the figure that the trim sets. The density bench measures the LNA current's sigma over 40 gate-line chains with mismatch (15.0% at tt) and reads NFmin at J_opt scaled by one minus and one plus three sigma. The larger rise over NFmin at J_opt is the noise cost of the replica's mismatch, 0.0054 dB at tt (rows lna_current_sigma and lna_noise_cost). The histogram below shows the trimmed currents over the draws at tt.

.. figure:: trim_histogram.png
   :width: 600px

   Trimmed ICAL, IOUT1 to IOUT4 and LNA current of the model over its mismatch draws at tt, against the trim limits (model bench).

10. Layout
==========

The reference, the trim DAC and the mirror are drawn with klayout.db from the kit's layer rules (``make layout``). Each block passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its schematic in LVS, in its own analog sign-off configuration. LVS cannot see a matched arrangement, so layout/arrangement.py reads the drawn GDS back and checks each claim of the table below against the schematics, and a test of ``make pytest`` fails on a planted exchange of two DAC sites that moves bit 0 off the centre. The sizes of the drawn blocks are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Size
     - Matching
   * - seabias_ref
     - 151.0 x 59.5 um
     - MN1 at the centre of a 3 x 3 common-centroid array with the eight MN2 units, the sixteen PMOS mirror units in one row with dummies, R1 and R2 as 49 strips side by side with a dummy at each end
   * - seabias_dac
     - 127.2 x 164.4 um
     - The 193 units in one common-centroid array inside a ring of dummies, bit 0 at the centre with the half cell either side, VSSA tap columns through the array
   * - seabias_mirror
     - 81.1 x 57.0 um
     - The twelve units in one row with ICAL and IOUT1 to IOUT4 beside the input and a dummy at each end, the cascodes in a second row in the same order, the wake-up booster under the routing channel

.. figure:: seabias_ref_layout.png
   :width: 600px

   Reference, seabias_ref.

.. figure:: seabias_dac_layout.png
   :width: 400px

   Trim DAC, seabias_dac.

.. figure:: seabias_mirror_layout.png
   :width: 500px

   Mirror, seabias_mirror.

11. Open items
==============

Rows that are not met, and parts of the specification that are not built, are listed with their reasons in signoff/pending, and CI prints that list at the end of every run. The points below are met or reported but fall short of a design target, or are left out of a figure.

* The mirror was sized for an output-to-output sigma of 0.75% at ss_cold, half the limit. Its 30-sample runs read 0.81% to 0.88% there.
* The comparator's offset sigma is 0.94 to 0.96 mV (model bench, 24 instances), within 5% of its 1 mV row at ss_cold.
* The LNA current is held only to the replica's own mismatch. Its sigma is 15.0% (density bench, 40 chains at tt), so about a quarter of parts have it within 4% and about 60% within 10% (model bench). It is reported and not judged, and its noise cost at three sigma is 0.0054 dB.
* The wake-up's design target of 1.8 us for every output is met at every CI corner (ICAL 1.55, 1.69 and 1.41 us from the sleep state at tt, ss_cold and ff_hot, CI run on commit 30d36bb, with the comparator gated after DONE) and at all 40 crossings of the range (1.73 us at worst, after a 0.3 us PD pulse at sf, 1.62 V, -40 C, R high, seabias corner crossings on commit ca1d93e). The comparator's input pair still sits on the ICAL pin (failure note 3.5).
* IOUT1 to IOUT4 settle in 1.25 and 1.33 us after PD pulses of 0.15 and 0.2 us at ss_cold, over their design target of 1.2 us, although every output is within 1.71 us (section 6).
* The active current is 250.3 uA at tt against 300 uA, but at fs and ss, 1.98 V, -40 C, R low it reads 306.5 and 303.1 uA (seabias corner crossings). The specification states it at the typical corner.
* The power-down current depends on the transient's time step. At ff_hot it read 3.23 nA with the supply bench's steps and 1.60 nA with steps of up to 50 ns, so part of the nA figure is numerical.
* J_opt contains no induced gate noise, because the kit's model has none in ngspice, and the poly neck between the finger and its contact head is left out of the gate resistance.
* The SAR's flow shares one nominal set of extracted parasitics between its slow and fast corners.
* The noise figures are .noise estimates at a held code, because ngspice has no periodic noise analysis.
