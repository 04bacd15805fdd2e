* ----------------------------------------------------------------------------
* core_rig.sp  analog core with its bench loads, code held by sources
* ----------------------------------------------------------------------------

.include ../ip/seabias.sp
.include lna.sp

* held code, midscale unless a bench alters it
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=1 ch=0 vref_v=0.5

* supplies, IP and LNA apart
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}
VILN vddl lsup 0

* code and reference through their source resistances
VB0 vb0 0 {c0*vdd}
VB1 vb1 0 {c1*vdd}
VB2 vb2 0 {c2*vdd}
VB3 vb3 0 {c3*vdd}
VB4 vb4 0 {c4*vdd}
VB5 vb5 0 {c5*vdd}
VBH vbh 0 {ch*vdd}
RB0 vb0 b0 1k
RB1 vb1 b1 1k
RB2 vb2 b2 1k
RB3 vb3 b3 1k
RB4 vb4 b4 1k
RB5 vb5 b5 1k
RBH vbh half 1k
VREF vref 0 {vref_v}
RREF vref vrefcal 1k

* ICAL's unit on, as while the logic searches or with ICALEN high
.param icalon=1
VICALON vicalon 0 {icalon*vdd}
RICALON vicalon icalon 1k

* The comparator's gate as the logic makes it, PD or DONE. Each bench sets
* DONE with a source VDONE on node done: low while the logic searches, high
* in the calibrated state.
BCMPPD vcmppd 0 v = max(v(pd), v(done))
RCMPPD vcmppd cmppd 1k

XCORE vdda 0 pd ical vrefcal vdsense vg iout1 iout2 iout3 iout4
+ b0 b1 b2 b3 b4 b5 half strobe cmp icalon cmppd seabias_core

* off-chip precision resistor with pad and board capacitance
RCAL ical 0 25k
CCAL ical 0 10p

* loads
VIO1 iout1 l1 0
VIO2 iout2 l2 0
VIO3 iout3 l3 0
VIO4 iout4 l4 0
XL1 l1 0 bench_load
XL2 l2 0 bench_load
XL3 l3 0 bench_load
XL4 l4 0 bench_load
XLNA vg vdsense lsup 0 bench_lna
CCMP cmp 0 5f
