mirror output-to-output difference at the calibrated code
* ----------------------------------------------------------------------------
* mirror.sp  outputs, ICAL and unit saturation margin, calibrated code
* ----------------------------------------------------------------------------

.include core_rig.sp

VPD  pd 0 0
VSTR strobe 0 0

* calibrated state, comparator gated
VDONE done 0 {vdd}

* VDSAT probe, a bench copy of one unit finger at the units' VSG and the ICAL
* unit's VSD, so that the margin needs no device inside the block. VDSAT moves
* by under a millivolt between the units' VSD.
EGP gprobe 0 xcore.it 0 1
EDP dprobe 0 xcore.xmir.x1 0 1
XPRB dprobe gprobe vdda vdda sky130_fd_pr__pfet_01v8 w=27 l=2.7 ad=7.83 as=7.83 pd=54.58 ps=54.58

.save i(vio1) i(vio2) i(vio3) i(vio4) v(ical) v(vdda) v(xcore.it)
+ v(xcore.xmir.xi) v(xcore.xmir.x1) v(xcore.xmir.x2) v(xcore.xmir.x3) v(xcore.xmir.x4) v(xcore.xmir.x5)
+ v(xcore.xmir.xr1) v(xcore.xmir.xr2) v(xcore.xmir.xr3) v(xcore.xmir.xr4) v(xcore.xmir.xr5) v(xcore.xmir.xr6)
+ @m.xprb.msky130_fd_pr__pfet_01v8[vdsat]

* Every operating point of the search starts from zero and needs gmin
* stepping to bring the reference up. Skipping the plain Newton pass and
* stepping gmin a thousandfold at a time saves 40 to 60 % of the iterations
* at tt and ss_cold and lands on the same solution.
.options noopiter gminfactor=1000

* code found by the calibration at this corner, HALF on
.include search.sp

* ----------------------------------------------------------------------------
* Operating point at that code
* ----------------------------------------------------------------------------

* The outputs and the drains are DC levels, so an operating point gives the
* settled transient's values. The record is printed rather than written with
* wrdata, which has no scale to write for an operating point.

.control
set num_threads=1
set numdgt=12
op
print i(vio1) i(vio2) i(vio3) i(vio4) v(ical) > mirror.txt

let drains = vector(12)
let drains[0]  = v(xcore.xmir.xi)
let drains[1]  = v(xcore.xmir.x1)
let drains[2]  = v(xcore.xmir.x2)
let drains[3]  = v(xcore.xmir.x3)
let drains[4]  = v(xcore.xmir.x4)
let drains[5]  = v(xcore.xmir.x5)
let drains[6]  = v(xcore.xmir.xr1)
let drains[7]  = v(xcore.xmir.xr2)
let drains[8]  = v(xcore.xmir.xr3)
let drains[9]  = v(xcore.xmir.xr4)
let drains[10] = v(xcore.xmir.xr5)
let drains[11] = v(xcore.xmir.xr6)
let vsd_min = v(vdda) - vecmax(drains)
let vdsat = abs(@m.xprb.msky130_fd_pr__pfet_01v8[vdsat])
let sat_margin_v = vsd_min - vdsat
print vsd_min vdsat sat_margin_v
.endc

.end
