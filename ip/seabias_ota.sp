* ----------------------------------------------------------------------------
* seabias_ota.sp  gate-line OTA, the replica as second stage
* ----------------------------------------------------------------------------

.subckt seabias_ota VDDA VSSA PD IBOTA IREP SENSE VDSENSE VG

* power-down buffer
XMI1P PDB PD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ logic level only
XMI1N PDB PD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic level only
XMI2P PDI PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ logic level only
XMI2N PDI PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic level only

* tail bias
XMB  IBOTA IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA diode, low Vdsat
XMT  TAIL  IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3:1, 15 uA tail
XMBS IBOTA PDB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ switch only

* input pair
XM1  NA VDSENSE TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt: tail headroom at VDDA - 0.95
XM2  NB SENSE   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt: tail headroom at VDDA - 0.95

* current-mirror loads and output
XM3  NA NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 7.5 uA diode
XM4  NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 7.5 uA diode
XM5  NC NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1:1, slew current
XM6  VG NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1:1, slew current
XM7  NC NC VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low VSG keeps XM5 saturated
XM8  VG NC VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XM7

* power-down switches
XMS1 NA PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ switch only
XMS2 NB PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ switch only
XMS3 NC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch only
XMPD VG PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ empties 10 pF in about 0.1 us

* start-up follower
* It conducts only while the replica drain sits a threshold above VG, which
* never happens in regulation because VDSENSE stays below VDDA - 0.95 V.
XMSW XS PDI  VDDA VDDA sky130_fd_pr__pfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long: low leakage in power-down
XMSF XS IREP VG   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt lifts VG to 0.7 V at ss_cold

* replica, M = 2 unit fingers
XMR1 IREP VG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ unit finger, 60 uA at J_opt
XMR2 IREP VG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ unit finger, 60 uA at J_opt

* Miller capacitor
XCC  IREP VG sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF, 60 deg at ss_cold

* wire loads
CWVG VG      VSSA 20f
CWR  IREP    VSSA 20f
CWS  VDSENSE VSSA 20f
CWB  IBOTA   VDDA 20f

.ends seabias_ota
