dac trim DAC into the mirror input, every code
* ----------------------------------------------------------------------------
* dac.sp  trim DAC steps and window over all 64 codes
* ----------------------------------------------------------------------------

.include ../ip/seabias_ref.sp
.include ../ip/seabias_dac.sp
.include ../ip/seabias_mirror.sp
.include lna.sp

VDDA vdda 0 {vdd}
VPD  pd   0 0

* reference as the DAC's real input and the mirror's cascode bias, its other
* outputs into their loads
XREF vdda 0 pd ir ibota ibcmp ibmir x x seabias_ref
XOL  ibota ibota vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ OTA bias diode, as in bench_bias_loads
XCL  vdda ibcmp bench_comparator_load

* code from a swept level, each bit through 1 kohm
VCODE code 0 0
.func bit(k) {vdd * (floor(v(code) / 2**k + 0.01) - 2 * floor(v(code) / 2**(k + 1) + 0.01))}
BB0 vb0 0 v = bit(0)
BB1 vb1 0 v = bit(1)
BB2 vb2 0 v = bit(2)
BB3 vb3 0 v = bit(3)
BB4 vb4 0 v = bit(4)
BB5 vb5 0 v = bit(5)
RB0 vb0 b0 1k
RB1 vb1 b1 1k
RB2 vb2 b2 1k
RB3 vb3 b3 1k
RB4 vb4 b4 1k
RB5 vb5 b5 1k
VBH vbh 0 0
RBH vbh half 1k

XDAC vdda 0 pd ir it b0 b1 b2 b3 b4 b5 half seabias_dac

* The sweep cannot step from one code to the next by continuation, so every
* code is a fresh operating point with gmin stepping. Skipping the plain
* Newton pass and stepping gmin a thousandfold at a time halves the time at
* tt and ff_hot, lands on the same currents, and costs about the same at
* ss_cold.
.options noopiter gminfactor=1000

* ----------------------------------------------------------------------------
* Mirror as the DAC's load
* ----------------------------------------------------------------------------

* IT sits at the voltage that the mirror's input unit and cascode give it at
* this corner and code. The outputs go to their chain loads, I_REP to the
* replica drain's level.
VAM itm it 0
XMIR vdda 0 pd itm ir ibmir ical irep iout1 iout2 iout3 iout4 vdda seabias_mirror

RCAL ical 0 25k
VREP irep 0 0.5
XL1 iout1 0 bench_load
XL2 iout2 0 bench_load
XL3 iout3 0 bench_load
XL4 iout4 0 bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let it_ua = i(vam) * 1e6
wrdata dac.txt it_ua
let vit_code0_v = v(it)[0]
let vit_code63_v = v(it)[63]
print vit_code0_v vit_code63_v
.endc

.end
