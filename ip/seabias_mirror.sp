* ----------------------------------------------------------------------------
* seabias_mirror.sp  low-voltage cascode distribution mirror
* ----------------------------------------------------------------------------

* Every unit is two fingers of 27 by 2.7 um, 146 um2 sized for 0.75 % output sigma
* at ss_cold, and its cascode two fingers of 10 by 0.5 um. The fingers are
* separate instances, as they are drawn.

.subckt seabias_mirror VDDA VSSA PD IT IR IBMIR ICAL IREP IOUT1 IOUT2 IOUT3 IOUT4 ICALON

* power-down inverter
XMPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ logic level only
XMPDN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic level only

* cascode bias
XMB1 IBMIR IBMIR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 50 mV above VDSAT for the units at ss_cold
XMB2 IBMIR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ PD lifts the cascode gates

* ICAL's cascode switch. XSWN joins IBCAL to IBMIR while ICALON is high, and
* XSWP lifts it to VDDA while ICALON is low, which leaves ICAL's pin with the
* cascode's leakage only. In power-down XSWN would leave IBCAL a threshold
* under VDDA, so XMB3 lifts it with the other cascode gates.
XSWN IBCAL ICALON IBMIR VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 to 4 kohm on, against about 0.1 pF of gate
XSWP IBCAL ICALON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ logic level only
XMB3 IBCAL PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ as XMB2

* gate line
XMG1 IT PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ PD lifts the gate line

* Wake-up clamp. The gate line starts at VDDA after power-down and the DAC
* alone pulls it down too slowly, so XMK1 dumps its charge into the DAC's
* gate line IR until IT is a threshold above IR: IT falls and IR rises, each
* towards its level, while the reference is still starting. In regulation IT
* sits at or below IR plus 0.3 V and XMK1 is off. Each is two fingers of 4 um;
* at W = 8 um ICAL settles 0.09 us sooner at ss_cold than at 1 um (failure
* note 9.4).
XMK1A IT IT K VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2A K PDB IR VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ open in power-down, where IT is high and IR grounded
XMK2B IR PDB K VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1B K IT IT VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wake-up slew booster. After a sleep the DAC's current alone slews the gate
* line down to its level, and at ss_cold that is the longest step of ICAL's
* wake-up. XBS, a small copy of a unit, is compared with I_R / 10 from XBR.
* While the copy carries less, XBST sinks about twice I_R from IT through
* XBL, whose gate sits on IR. The copy's settled current is I_T / 4, at
* least 1.5 times the comparison, so the booster is off in regulation at
* every code.
XBS  SN IT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=6.75 l=1.35 ad=1.96 as=1.96 pd=14.08 ps=14.08     $ unit density, I_T / 4 settled
XBR  SN IR  VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ DAC unit density, I_R / 10
XBPU SN PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ holds SN high in power-down
XBIP BG SN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN BG SN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBST IT BG  BS   VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ switch only
XBL  BS IR  BL   VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 mult=9 m=9 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ W/L 27 on IR, about twice I_R
XBSW BL PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ open in power-down

* input, gate line taken from the cascode drain
XMIA XI IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMIB XI IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCIA IT IBMIR XI VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIB IT IBMIR XI VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ICAL
XM1A X1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM1B X1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC1A ICAL IBCAL X1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1B ICAL IBCAL X1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IOUT1
XM2A X2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2B X2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC2A IOUT1 IBMIR X2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2B IOUT1 IBMIR X2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IOUT2
XM3A X3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM3B X3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC3A IOUT2 IBMIR X3 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3B IOUT2 IBMIR X3 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IOUT3
XM4A X4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM4B X4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC4A IOUT3 IBMIR X4 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC4B IOUT3 IBMIR X4 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IOUT4
XM5A X5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM5B X5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XC5A IOUT4 IBMIR X5 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC5B IOUT4 IBMIR X5 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica feed, six units
XMR1A XR1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR1B XR1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR1A IREP IBMIR XR1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR1B IREP IBMIR XR1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2A XR2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR2B XR2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR2A IREP IBMIR XR2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR2B IREP IBMIR XR2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR3A XR3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR3B XR3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR3A IREP IBMIR XR3 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR3B IREP IBMIR XR3 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR4A XR4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR4B XR4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR4A IREP IBMIR XR4 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR4B IREP IBMIR XR4 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR5A XR5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR5B XR5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR5A IREP IBMIR XR5 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR5B IREP IBMIR XR5 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR6A XR6 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMR6B XR6 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58
XCR6A IREP IBMIR XR6 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR6B IREP IBMIR XR6 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends seabias_mirror
