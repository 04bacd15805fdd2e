* ----------------------------------------------------------------------------
* seabias_ota.sp  gate-line OTA, the replica as second stage
* ----------------------------------------------------------------------------

.subckt seabias_ota VDDA VSSA PD IBOTA IREP SENSE VDSENSE VG

* power-down buffer
XMI1P PDB PD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ logic level only
XMI1N PDB PD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic level only
XMI2P PDI PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ logic level only
XMI2N PDI PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic level only

* tail and cascode bias
XMB  IBOTA IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA diode, low Vdsat
XMT  TAIL  IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3:1, 15 uA tail
XMBC VBN   IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4  l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 1:2, 2.5 uA cascode bias
XMBS IBOTA PDB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ switch only

* input pair
XM1  NA VDSENSE TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ lvt for the tail's headroom at VDDA - 0.95 V, 160 um2 for offset
XM2  NB SENSE   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ lvt for the tail's headroom at VDDA - 0.95 V, 160 um2 for offset

* current-mirror loads, cascoded NMOS side
* Each cascode holds its mirror's drain at the diode's own VGS (VBN is a
* diode plus a cascode copy), so the mirrors copy exactly whatever VG is.
XM3  NA  NA  VSSA VSSA sky130_fd_pr__nfet_01v8 w=12   l=3   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 7.5 uA diode, low VGS keeps XM1 saturated at 0.45 V
XM4  NB  NB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=12   l=3   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 7.5 uA diode, low VGS keeps XM2 saturated at 0.45 V
XM5  N5  NA  VSSA VSSA sky130_fd_pr__nfet_01v8 w=12   l=3   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1, slew current
XM6  N6  NB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=12   l=3   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1, slew current
XM5C NC  VBN N5   VSSA sky130_fd_pr__nfet_01v8 w=12   l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ short: little VDSAT above XM5
XM6C VG  VBN N6   VSSA sky130_fd_pr__nfet_01v8 w=12   l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ short: little VDSAT above XM6
XMD1 VBN VBN NX   VSSA sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 ad=1.09 as=1.09 pd=8.08  ps=8.08  $ XM6C at 2.5 / 8 of its current
XMD2 NX  NX  VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.75 l=3   ad=1.09 as=1.09 pd=8.08  ps=8.08  $ XM4 at 2.5 / 8 of its current
XM7  NC  NC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=90   l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ matches XM8
XM8  VG  NC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=90   l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ W/L 60 near weak inversion, saturated at VSD = 0.13 V

* power-down switches
XMS1 NA PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ switch only
XMS2 NB PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ switch only
XMS3 NC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch only
XMS4 VBN PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only
XMPD VG PDI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ empties 10 pF in about 0.1 us

* Replica drain held at VDDA in power-down. Grounding VG pulls it below VSSA
* through XCC, and a wake-up from there waits for I_REP before the start-up
* follower can lift VG. Held high, every wake-up starts as from a long sleep.
XMPU IREP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch only

* start-up follower
* It conducts only while the replica drain sits a threshold above VG, which
* never happens in regulation because VDSENSE stays below VDDA - 0.95 V.
XMSW XS PDI  VDDA VDDA sky130_fd_pr__pfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long: low leakage in power-down
XMSF XS IREP VG   VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt and wide: VG past 0.7 V within the wake-up budget at ss_cold

* replica, M = 2 unit fingers
XMR1 IREP VG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ unit finger, 60 uA at J_opt
XMR2 IREP VG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ unit finger, 60 uA at J_opt

* Miller compensation
* RZ stays above 1/gm of the replica at every corner, so the capacitor's
* zero lies in the left half-plane and adds phase at the crossover.
XRZ  IREP NZ VSSA sky130_fd_pr__res_high_po w=1 l=34.3   $ 12 kohm, about three times 1/gm of the replica at its least
XCC  NZ   VG sky130_fd_pr__cap_mim_m3_1 w=40 l=40        $ 3.2 pF, 55 deg at every crossing

* wire loads
CWVG VG      VSSA 20f
CWR  IREP    VSSA 20f
CWS  VDSENSE VSSA 20f
CWB  IBOTA   VDDA 20f
CWZ  NZ      VSSA 10f

.ends seabias_ota
