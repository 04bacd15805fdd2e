* ----------------------------------------------------------------------------
* seabias_ref.sp  beta-multiplier reference with CTAT term and start-up
* ----------------------------------------------------------------------------

* I_R = 4 (dVGS(MN1, MN2) / R1 + VGS(MNA) / R2). Both terms sit on res_high_po,
* so the sum is flat from 0 to 85 C and its corner spread is mostly the sheet
* resistance. The PMOS are low-Vt, since a standard pfet_01v8 diode over the
* NMOS diode does not fit in 1.62 V at ss_cold. Their sources hang on VDDI,
* which a standard-Vt header opens in power-down to keep their leakage out.
* Each PMOS unit is two fingers of 5 by 2 um. The sum line VS carries twelve
* units on 5 uA, and longer fingers made it the slowest node of a wake-up.

.subckt seabias_ref VDDA VSSA PD IR IBOTA IBCMP IBMIR X XG

* X and MNA's gate are separate ports, joined one level up, so that the CTAT
* loop can be broken outside the drawn block.

* power-down inverter
XMI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched rail, floats in power-down
XHDR VDDI PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 40 um, 30 mV drop at 45 uA

* ----------------------------------------------------------------------------
* PTAT core, K = 8
* ----------------------------------------------------------------------------

XMP1  VN VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ matches the sum mirror
XMP2  VP VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1  VN VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ W/L 10, near weak inversion at 2 uA
XMN2C VP Y  C2   VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58             $ holds VDS(MN2) off VDDA
XMN2  C2 VN VR   VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 mult=8 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ K = 8, n VT ln 8 across R1

* R1, eight strips in series
XR1_1  VR     R1_1   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65              $ 36.8 kohm with the heads, 2 uA of PTAT
XR1_2  R1_1   R1_2   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_3  R1_2   R1_3   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_4  R1_3   R1_4   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_5  R1_4   R1_5   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_6  R1_5   R1_6   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_7  R1_6   R1_7   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR1_8  R1_7   VSSA   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65

* ----------------------------------------------------------------------------
* CTAT term, VGS(MNA) across R2
* ----------------------------------------------------------------------------

XMP3 Y  VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNA Y  XG VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58              $ VGS sets the CTAT current
XMNB VS Y  X    VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ closes the loop, passes VGS/R2 to the sum
XCY  VSSA Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ 0.2 pF, dominant pole of the CTAT loop

* R2, 41 strips of the same length
XR2_1  X      R2_1   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65              $ 189 kohm, CTAT weight for a flat sum
XR2_2  R2_1   R2_2   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_3  R2_2   R2_3   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_4  R2_3   R2_4   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_5  R2_4   R2_5   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_6  R2_5   R2_6   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_7  R2_6   R2_7   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_8  R2_7   R2_8   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_9  R2_8   R2_9   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_10 R2_9   R2_10  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_11 R2_10  R2_11  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_12 R2_11  R2_12  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_13 R2_12  R2_13  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_14 R2_13  R2_14  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_15 R2_14  R2_15  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_16 R2_15  R2_16  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_17 R2_16  R2_17  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_18 R2_17  R2_18  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_19 R2_18  R2_19  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_20 R2_19  R2_20  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_21 R2_20  R2_21  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_22 R2_21  R2_22  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_23 R2_22  R2_23  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_24 R2_23  R2_24  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_25 R2_24  R2_25  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_26 R2_25  R2_26  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_27 R2_26  R2_27  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_28 R2_27  R2_28  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_29 R2_28  R2_29  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_30 R2_29  R2_30  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_31 R2_30  R2_31  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_32 R2_31  R2_32  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_33 R2_32  R2_33  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_34 R2_33  R2_34  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_35 R2_34  R2_35  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_36 R2_35  R2_36  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_37 R2_36  R2_37  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_38 R2_37  R2_38  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_39 R2_38  R2_39  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_40 R2_39  R2_40  VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65
XR2_41 R2_40  VSSA   VSSA sky130_fd_pr__res_high_po w=0.69 l=8.65

* ----------------------------------------------------------------------------
* Sum and outputs
* ----------------------------------------------------------------------------

XMN4C VS Y  C4   VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58             $ holds VDS(MN4) off VDDA
XMN4  C4 VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ PTAT copy into the sum
XMPS  VS VS VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ sum diode, I_R / 4

XMPIR IR    VS  VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 20 uA into the DAC
XMP5  VND   VS  VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMND  VND   VND VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ sink gate line
XMO1  IBOTA VND VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ I_R / 4 each
XMO2  IBCMP VND VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO3  IBMIR VND VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Start-up latch
* ----------------------------------------------------------------------------

* Armed (ST high, H low) while the core is off, so MSI pulls VP down. Once the
* core runs, MSN beats the weak MSPU, ST falls, MPH lifts H and MSPU turns
* off, and the latch draws nothing. CST and CH hold the armed state while
* VDDA ramps.
XMSPU ST H  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ weak pull-up

* PD arms the latch through MSA, since MSPU alone needs about 2 us at
* ss_cold. MSA lifts ST to 1.2 V in 15 ns there, as fast as the PD switches
* empty VP and VS, so a PD of any width ends with the latch armed.
XMSA  ST PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um fingers in the PD inverter's row
XMSN  ST VN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ twice MN1, disarms surely
XMPH  H  VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNH  H  ST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ weak pull-down
XMSI  VP ST J    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ start-up injector
XMSE  J  PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCST  VDDA ST VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ 0.5 pF, ST follows VDDA up
XCH   VSSA H  VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ 0.5 pF, H stays low

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* The PMOS gates are grounded, so every wake-up starts with the core and the
* sum mirror on, whatever charge the floating VDDI kept through the sleep. A
* diode pulled to VDDA would conduct backwards into VDDI instead.
XPD1 VP  PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 VN  PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 Y   PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 VS  PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 VND PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD6 H   PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42


.ends seabias_ref
