* ----------------------------------------------------------------------------
* lna.sp  bench LNA, gate line and output loads
* ----------------------------------------------------------------------------

* unit finger width, the replica's in seabias_ota.sp, and LNA finger count;
* density.py and post.py read them here
.param wf=0.45 nlna=32 vcas=1.33

* LNA with its cascode, choke, decoupling and drain sense
.subckt bench_lna VG VDSENSE LSUP VSSA
XCV  VG VSSA sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5                      $ 10 pF at the LNA
XRC  VG GL VSSA sky130_fd_pr__res_high_po w=1 l=14.3                       $ 5 kohm choke
* The fingers are repeated with mult and m, not drawn as nf, because the kit
* scales the threshold with the width of one device, and the LNA must see the
* replica's own finger. mult keeps the mismatch of the whole width.
XLNA DL GL VSSA VSSA sky130_fd_pr__nfet_01v8 w={wf} l=0.15 mult={nlna} m={nlna}
+ ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
XCAS DC VCAS DL VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 mult={nlna} m={nlna}
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                         $ wide, LNA drain near 0.5 V
VCAS VCAS VSSA {vcas}
RLD  LSUP DC 10
RSNS DL VDSENSE 50k
.ends bench_lna

* IOUT load, a diode-connected nfet_01v8
.subckt bench_load D VSSA
XMD D D VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_load

* the reference's bias outputs into the diodes of the OTA and the mirror's
* cascode bias, with the gates of the 24 cascode fingers
.subckt bench_bias_loads VDDA IBOTA IBMIR
XL1  IBOTA IBOTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3  IBMIR IBMIR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL3G VDDA  IBMIR VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=24 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_bias_loads

* the comparator's bias diode
.subckt bench_comparator_load VDDA IBCMP
XL2  IBCMP IBCMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
.ends bench_comparator_load

* the DAC's input diode of 80 units and the gates of its other 113 units
.subckt bench_dac_input IR VSSA
XLD  IR   IR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 mult=80  m=80  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLG  VSSA IR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 mult=113 m=113 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_dac_input
