* ----------------------------------------------------------------------------
* chain_rig.sp  analog blocks wired by hand, loop breaks left open
* ----------------------------------------------------------------------------

.include ../ip/seabias.sp
.include lna.sp

* held code, midscale unless a bench alters it
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=1 ch=0 vref_v=0.5

* ----------------------------------------------------------------------------
* Supplies, code and pins
* ----------------------------------------------------------------------------

* The OTA and the comparator take VDDA through ammeters; the LNA has its own
* supply.
VDDA  vdda  0       {vdd}
VIOTA vdda  vddota  0
VICMP vdda  vddcmp  0
VDDL  vddl  0       {vdd}
VILN  vddl  lsup    0

VPD   vpd   0       0
RPD   vpd   pd      1k

* code and reference through their source resistances
VB0   vb0   0       {c0*vdd}
VB1   vb1   0       {c1*vdd}
VB2   vb2   0       {c2*vdd}
VB3   vb3   0       {c3*vdd}
VB4   vb4   0       {c4*vdd}
VB5   vb5   0       {c5*vdd}
VBH   vbh   0       {ch*vdd}
RB0   vb0   b0      1k
RB1   vb1   b1      1k
RB2   vb2   b2      1k
RB3   vb3   b3      1k
RB4   vb4   b4      1k
RB5   vb5   b5      1k
RBH   vbh   half    1k
VREF  vref  0       {vref_v}
RREF  vref  vrefcal 1k

* ----------------------------------------------------------------------------
* Blocks, wired as in seabias_core
* ----------------------------------------------------------------------------

* Four nets of seabias_core are split here, and each bench joins those it
* does not break: X from XG (the reference's CTAT loop), IREP from SENSE and
* VDSENSE from the LNA's drain sense (the gate line), and the comparator's
* INP from ICAL (its offset ramp).
XREF vdda   0 pd irout ibota ibcmp ibmir x xg seabias_ref
XDAC vdda   0 pd ir it b0 b1 b2 b3 b4 b5 half seabias_dac
XMIR vdda   0 pd it ir ibmir ical irepout iout1 iout2 iout3 iout4 vdda seabias_mirror
XCMP vddcmp 0 pd ibcmp cmpinp vrefcal strobe cmp seabias_cmp
XOTA vddota 0 pd ibota irep sense vdsense vg seabias_ota

* ammeters for I_R and the replica's current
VIR   irout   ir   0
VIREP irepout irep 0

* wire loads between blocks
CWIR  ir    0 20f
CWIT  it    0 30f
CWOTA ibota 0 20f
CWCMP ibcmp 0 20f
CWMIR ibmir 0 20f
CWREP irep  0 30f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* off-chip precision resistor with pad and board capacitance
RCAL ical 0 25k
CCAL ical 0 10p

* output loads, the LNA and the comparator output
VIO1 iout1 l1 0
VIO2 iout2 l2 0
VIO3 iout3 l3 0
VIO4 iout4 l4 0
XL1  l1 0 bench_load
XL2  l2 0 bench_load
XL3  l3 0 bench_load
XL4  l4 0 bench_load
XLNA vg lnasense lsup 0 bench_lna
CCMP cmp 0 5f
