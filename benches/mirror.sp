mirror output-to-output difference at a held code
* ----------------------------------------------------------------------------
* mirror.sp  outputs, ICAL and unit saturation margin at midscale
* ----------------------------------------------------------------------------

.include core_rig.sp

VPD  pd 0 0
VSTR strobe 0 0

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
.tran 10n 6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata mirror.txt i(vio1) i(vio2) i(vio3) i(vio4) v(ical)
let drains = vector(12)
let drains[0]  = v(xcore.xmir.xi)[length(time) - 1]
let drains[1]  = v(xcore.xmir.x1)[length(time) - 1]
let drains[2]  = v(xcore.xmir.x2)[length(time) - 1]
let drains[3]  = v(xcore.xmir.x3)[length(time) - 1]
let drains[4]  = v(xcore.xmir.x4)[length(time) - 1]
let drains[5]  = v(xcore.xmir.x5)[length(time) - 1]
let drains[6]  = v(xcore.xmir.xr1)[length(time) - 1]
let drains[7]  = v(xcore.xmir.xr2)[length(time) - 1]
let drains[8]  = v(xcore.xmir.xr3)[length(time) - 1]
let drains[9]  = v(xcore.xmir.xr4)[length(time) - 1]
let drains[10] = v(xcore.xmir.xr5)[length(time) - 1]
let drains[11] = v(xcore.xmir.xr6)[length(time) - 1]
let vsd_min = v(vdda)[length(time) - 1] - vecmax(drains)
let vdsat = abs(@m.xprb.msky130_fd_pr__pfet_01v8[vdsat][length(time) - 1])
let sat_margin_v = vsd_min - vdsat
print vsd_min vdsat sat_margin_v
.endc

.end
