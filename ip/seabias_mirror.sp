* ----------------------------------------------------------------------------
* seabias_mirror.sp  low-voltage cascode distribution mirror
* ----------------------------------------------------------------------------

.subckt seabias_mirror VDDA VSSA PD IT IBMIR ICAL IREP IOUT1 IOUT2 IOUT3 IOUT4

* power-down inverter
XMPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ logic level only
XMPDN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic level only

* cascode bias
XMB1 IBMIR IBMIR VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ VSG one overdrive above the cascodes at IBMIR
XMB2 IBMIR PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ PD lifts the cascode gates

* gate line
XMG1 IT PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ PD lifts the gate line

* input unit, gate line taken from the cascode drain
XMI  XI IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ 80 um2 for 0.75 % output sigma
XCI  IT IBMIR XI VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ low Vdsat cascode

* output units, each 20 uA
XM1  X1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ ICAL
XC1  ICAL IBMIR X1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2  X2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ IOUT1
XC2  IOUT1 IBMIR X2 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3  X3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ IOUT2
XC3  IOUT2 IBMIR X3 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4  X4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ IOUT3
XC4  IOUT3 IBMIR X4 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5  X5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ IOUT4
XC5  IOUT4 IBMIR X5 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica feed, six units
XMR1 XR1 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR1 IREP IBMIR XR1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2 XR2 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR2 IREP IBMIR XR2 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR3 XR3 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR3 IREP IBMIR XR3 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR4 XR4 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR4 IREP IBMIR XR4 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR5 XR5 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR5 IREP IBMIR XR5 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR6 XR6 IT VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCR6 IREP IBMIR XR6 VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads
CWG  IT  VDDA 40f
CWB  IBMIR VDDA 20f

.ends seabias_mirror
