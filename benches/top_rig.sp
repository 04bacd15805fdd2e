* ----------------------------------------------------------------------------
* top_rig.sp  whole chain with the logic, clocked from a cold boot
* ----------------------------------------------------------------------------

.include ../ip/seabias.sp
.include lna.sp

* power-down pulse, none by default, and ICAL kept on after DONE
.param pdstart=100u pdwidth=1u pdon=0 rcal=25k icalen=1

* second reset pulse and the time ICALEN rises to high, none by default
.param rststart=200u rstwidth=1u rston=0 icalen_high_at=200u

* supplies, IP and LNA apart
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vdd})
VILN vddl lsup 0

* clock, reset, power-down, ICAL enable and reference through their source
* resistances
VCLK vclk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
RCLK vclk clk 1k
VRST vrst 0 pwl(0 0 3.2u 0 3.205u {vdd} {rststart} {vdd} {rststart+5n} {(1-rston)*vdd}
+ {rststart+rstwidth} {(1-rston)*vdd} {rststart+rstwidth+5n} {vdd})
RRST vrst rst_n 1k
VPD  vpd 0 pwl(0 0 {pdstart} 0 {pdstart+5n} {pdon*vdd} {pdstart+pdwidth} {pdon*vdd} {pdstart+pdwidth+5n} 0)
RPD  vpd pd 1k
VICALEN vicalen 0 pwl(0 {icalen*vdd} {icalen_high_at} {icalen*vdd} {icalen_high_at+5n} {vdd})
RICALEN vicalen icalen 1k
VREF vref 0 0.5
RREF vref vrefcal 1k
CPIN clk 0 20f

XDUT vdda 0 clk rst_n pd ical vrefcal vdsense vg iout1 iout2 iout3 iout4 done sat icalen
+ seabias

* off-chip precision resistor with pad and board capacitance
RCAL ical 0 {rcal}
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
CDN done 0 10f
CST sat 0 10f
