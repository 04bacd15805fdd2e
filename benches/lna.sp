* ----------------------------------------------------------------------------
* lna.sp  bench LNA, gate line and output loads
* ----------------------------------------------------------------------------

* unit finger width, the replica's in seabias_ota.sp, and LNA finger count;
* density.py and post.py read them here
.param wf=0.79 nlna=32 vcas=1.25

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
