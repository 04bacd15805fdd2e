wake-up from the sleep state at the calibrated code
* ----------------------------------------------------------------------------
* wake.sp  wake-up from the operating point with PD high
* ----------------------------------------------------------------------------

.include core_rig.sp

VSTR strobe 0 0

* calibrated state, comparator gated
VDONE done 0 {vdd}

* In a sleep of milliseconds the floating rails and gate lines discharge by
* leakage, so the transient starts from the operating point with PD high.
* The DC value keeps PD low for the search and the settled point.
.param wake_at=0.2u
VPD vpd 0 dc 0 pwl(0 {vdd} {wake_at} {vdd} {wake_at + 5n} 0)
RPD vpd pd 1k

* code found by the calibration at this corner
.include search.sp

.save v(pd) v(ical) v(vdsense) v(vg) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled outputs at the found code, HALF on
op
let settled_ical = v(ical)
let settled_io1  = i(vio1)
let settled_io2  = i(vio2)
let settled_io3  = i(vio3)
let settled_io4  = i(vio4)
let settled_iln  = i(viln)
print settled_ical settled_io1 settled_io2 settled_io3 settled_io4 settled_iln
wrdata wake_settled.txt v(ical) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

tran 2n 4.2u
wrdata wake.txt v(pd) v(ical) v(vdsense) v(vg) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

* again with ICAL's unit off, as ICALEN low leaves it after DONE
alter vicalon dc = 0
op
wrdata wake_icalen_low_settled.txt v(ical) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)
tran 2n 4.2u
wrdata wake_icalen_low.txt v(pd) v(ical) v(vdsense) v(vg) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)
.endc

.end
