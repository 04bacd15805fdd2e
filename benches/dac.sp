dac trim DAC on its own, every code, output held at the mirror input
* ----------------------------------------------------------------------------
* dac.sp  trim DAC steps and window over all 64 codes
* ----------------------------------------------------------------------------

.include ../ip/seabias_ref.sp
.include ../ip/seabias_dac.sp
.include lna.sp

* VSG of the mirror's input unit at 20 uA in the chain at tt
.param vsg_it=1.2

VDDA vdda 0 {vdd}
VPD  pd   0 0

* reference as the DAC's real input, its other outputs into their loads
XREF vdda 0 pd ir ibota ibcmp ibmir x x seabias_ref
XBL  vdda ibota ibmir bench_bias_loads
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

* output held where the mirror input sits
VIT vit 0 {vdd - vsg_it}
VAM vit it 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let it_ua = i(vam) * 1e6
wrdata dac.txt it_ua
.endc

.end
