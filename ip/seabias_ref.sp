* seabias_ref: beta-multiplier (constant-gm) reference with a CTAT (VGS/R) term,
* zero-current start-up latch and power-down.
*
* I_R = 2 x [ I1 + VGS(MNA)/R2 ],  I1 = dVGS(MN1,MN2)/R1 (PTAT, near weak inversion)
* PTAT and CTAT share res_high_po, so the sum is flat over 0..85 C and the
* corner spread is mostly the sheet resistance of res_high_po.
*
* Pins: VDDA VSSA supply; PD high = power-down (every path off, outputs carry
* no current); IR sources I_R into the DAC's NMOS input diode; IBOTA, IBCMP,
* IBMIR each sink I_R/2 out of PMOS diodes of other blocks.
*
* PMOS are pfet_01v8_lvt: with the standard pfet (|VGS| about 1.2 V at ss, -40 C)
* the PMOS diode over the NMOS diode does not fit in 1.62 V. Their sources
* hang on VDDI, a standard-Vt header that PD opens, which keeps the LVT leakage
* out of power-down.
.subckt seabias_ref VDDA VSSA PD IR IBOTA IBCMP IBMIR

* PD inverter
XMI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1
XMI2 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1

* header: VDDI is VDDA while PD is low, floats (and collapses) in power-down
XHDR VDDI PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 mult=4 m=4

* PTAT core: beta multiplier, K = 8, MN2 cascoded by MN2C (gate Y) so that
* VDS(MN2) matches VDS(MN1) and does not follow VDDA
XMP1  VN VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4
XMP2  VP VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4
XMN1  VN VN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2
XMN2C VP Y  C2   VSSA sky130_fd_pr__nfet_01v8 W=10 L=4
XMN2  C2 VN VR   VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 mult=8 m=8
XR1   VR VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=77.5

* CTAT: MNA carries a copy of I1; the MNA/MNB loop puts VGS(MNA) across R2,
* and MNB's drain current VGS(MNA)/R2 goes into the sum diode MPS
XMP3 Y  VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4
XMNA Y  X  VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2
XMNB VS Y  X    VSSA sky130_fd_pr__nfet_01v8 W=10 L=2
XR2  X  VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=396.5

* sum: PTAT copy (MN4, cascoded by MN4C) + CTAT into the PMOS diode MPS
XMN4C VS Y  C4   VSSA sky130_fd_pr__nfet_01v8 W=10 L=4
XMN4  C4 VN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2
XMPS  VS VS VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4 mult=2 m=2

* outputs: IR = 2 x I(MPS); sinks = I(MPS) = I_R/2 each
XMPIR IR    VS  VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4 mult=4 m=4
XMP5  VND   VS  VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4 mult=2 m=2
XMND  VND   VND VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 mult=2 m=2
XMO1  IBOTA VND VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 mult=2 m=2
XMO2  IBCMP VND VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 mult=2 m=2
XMO3  IBMIR VND VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 mult=2 m=2

* start-up latch. Armed (ST high, H low) while the core is off: MSI pulls VP
* down and the core starts. MSN (gate VN, a copy of MN1) then beats the weak
* MSPU, ST falls, MNH lets go of H, MPH (a copy of I1) pulls H to VDDI and
* MSPU turns off: no static current once started. CST and CH set the armed
* state as VDDA ramps; PD forces it (H low) for the wake-up.
XMSPU ST H  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=20
XMSN  ST VN VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 mult=2 m=2
XMPH  H  VP VDDI VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=4
XMNH  H  ST VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=8
XMSI  VP ST J    VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4
XMSE  J  PDB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XCST  VDDA ST VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=8
XCH   VSSA H  VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8

* power-down: NMOS gates to VSSA, PMOS gates to their (cut) source rail VDDI
XPD1 VP  PD VDDI VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPD2 VN  PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPD3 Y   PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPD4 VS  PD VDDI VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPD5 VND PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPD6 H   PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1
.ends seabias_ref
