* ----------------------------------------------------------------------------
* seabias_dac.sp  6-bit binary-weighted trim DAC with half-unit cell
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Unit arrays, one device instance per unit
* ----------------------------------------------------------------------------

.subckt seabias_dac_u1 D G S
XM D G S S sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 16 um2, 3-sigma major-carry step under 0.5 LSB
.ends seabias_dac_u1

.subckt seabias_dac_u2 D G S
X1 D G S seabias_dac_u1
X2 D G S seabias_dac_u1
.ends seabias_dac_u2

.subckt seabias_dac_u4 D G S
X1 D G S seabias_dac_u2
X2 D G S seabias_dac_u2
.ends seabias_dac_u4

.subckt seabias_dac_u8 D G S
X1 D G S seabias_dac_u4
X2 D G S seabias_dac_u4
.ends seabias_dac_u8

.subckt seabias_dac_u16 D G S
X1 D G S seabias_dac_u8
X2 D G S seabias_dac_u8
.ends seabias_dac_u16

.subckt seabias_dac_u32 D G S
X1 D G S seabias_dac_u16
X2 D G S seabias_dac_u16
.ends seabias_dac_u32

* half unit, two units in series
.subckt seabias_dac_half D G S
XM1 D G M S sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 M G S S sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seabias_dac_half

* code buffer and switch, buffer supply cut in power-down
.subckt seabias_dac_switch VDDA VDDB VSSA BIT D OUT
XMP1 BN BIT VDDB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ long, static code
XMN1 BN BIT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 BB BN VDDB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 BB BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS  OUT BB D VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ under 20 mV at 11 uA
.ends seabias_dac_switch

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------

.subckt seabias_dac VDDA VSSA PD IR IT B0 B1 B2 B3 B4 B5 HALF

* input diode, 80 units for a midscale gain of 1
XD32A IR IR VSSA seabias_dac_u32
XD32B IR IR VSSA seabias_dac_u32
XD16  IR IR VSSA seabias_dac_u16
XMPD IR PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ grounds the gate line in PD

* base, 48 units
XB32 IT IR VSSA seabias_dac_u32
XB16 IT IR VSSA seabias_dac_u16

* binary units
XU0 D0 IR VSSA seabias_dac_u1
XU1 D1 IR VSSA seabias_dac_u2
XU2 D2 IR VSSA seabias_dac_u4
XU3 D3 IR VSSA seabias_dac_u8
XU4 D4 IR VSSA seabias_dac_u16
XU5 D5 IR VSSA seabias_dac_u32
XUH DH IR VSSA seabias_dac_half

* code buffers' supply, off in power-down
XHD VDDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XS0 VDDA VDDB VSSA B0   D0 IT seabias_dac_switch
XS1 VDDA VDDB VSSA B1   D1 IT seabias_dac_switch
XS2 VDDA VDDB VSSA B2   D2 IT seabias_dac_switch
XS3 VDDA VDDB VSSA B3   D3 IT seabias_dac_switch
XS4 VDDA VDDB VSSA B4   D4 IT seabias_dac_switch
XS5 VDDA VDDB VSSA B5   D5 IT seabias_dac_switch
XSH VDDA VDDB VSSA HALF DH IT seabias_dac_switch


.ends seabias_dac
