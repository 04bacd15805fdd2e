* ----------------------------------------------------------------------------
* seabias_cmp.sp  PMOS-input preamplifier and strobed latch
* ----------------------------------------------------------------------------

.subckt seabias_cmp VDDA VSSA PD IBCMP INP INN STROBE CMP

* power-down inverter
XMI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* The input pair is a low-Vt pair. A standard pfet_01v8 needs about 1.1 V of
* source-gate voltage at ss_cold, which leaves nothing across the tail with
* the inputs at 0.5 V and VDDA at 1.62 V. The tail stays a standard device,
* since a low-Vt tail leaks 20 nA in power-down at ff_hot.

* bias and tail, 5 uA in, 20 uA tail
XMB  IBD IBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58             $ diode for IBCMP
XMBS IBD PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ PD lifts the bias line
XMT  TAIL IBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58          $ 4x the diode

* The bias copy from the reference is cut off at the pin while PD is high,
* because the pull-up alone would let the reference's sink draw its 5 uA
* through it once the logic gates the comparator after DONE. The pin then
* falls to VSSA and the sink carries nothing. The diode sits at 0.41, 0.69
* and 0.95 V at ss_cold, tt and ff_hot, where the gate drops 17 to 54 mV.
XSBN IBCMP PDB IBD VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ passes the low end
XSBP IBCMP PD  IBD VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ passes the high end

* input pair, 450 um2 each, the larger share of the 1 mV offset budget
XP1  A INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=7.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XP2  B INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=7.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* loads, diodes with a cross-coupled pair at 0.7 of their width for a gain near 4
XLA  A A VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB  B B VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XXA  A B VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.2 l=6 ad=1.22 as=1.22 pd=9.26 ps=9.26
XXB  B A VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.2 l=6 ad=1.22 as=1.22 pd=9.26 ps=9.26

* ----------------------------------------------------------------------------
* Supply of the latch and its logic, cut in power-down
* ----------------------------------------------------------------------------

* Minimum-length gates leak about 0.4 uA together at ff_hot, so their supply
* goes through a long header that PD turns off. The MIM capacitor holds the
* supply through a decision.
XHDR VDDD PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDD VDDD VSSA sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Strobe gating, CK = STROBE and not PD
* ----------------------------------------------------------------------------

XG1 CKN STROBE VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 CKN PDB VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 CKN STROBE GM VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 GM PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 CK CKN VDDD VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6 CK CKN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

XLT  S CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1  P B S VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8 um2, offset divided by the preamp gain
XL2  Q A S VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL3  OUTN OUTP P VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4  OUTP OUTN Q VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5  OUTN OUTP VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6  OUTP OUTN VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while CK is low
XR1  OUTN CK VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2  OUTP CK VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3  P CK VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4  Q CK VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Set-reset latch, CMP high when INP is above INN
* ----------------------------------------------------------------------------

* The latch outputs see equal buffers, not the set-reset pair, whose input
* capacitance depends on its state and skews the decision towards the old one.
XBN1 ON1 OUTN VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 ON1 OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3 SN ON1 VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN4 SN ON1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 OP1 OUTP VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 OP1 OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP3 RN OP1 VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP4 RN OP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND QH = not (SN and QL)
XS1 QH SN VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 QH QL VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 QH SN SM1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 SM1 QL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND QL = not (RN and QH)
XS5 QL RN VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 QL QH VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 QL RN SM2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 SM2 QH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
XO1 QB QH VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2 QB QH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3 CMP QB VDDD VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4 CMP QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
CWA  A    VSSA 5f
CWB  B    VSSA 5f
CWT  TAIL VDDA 5f
CWK  CK   VSSA 5f

.ends seabias_cmp
