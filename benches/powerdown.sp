power-down of the analog core with the comparator strobed throughout
* ----------------------------------------------------------------------------
* powerdown.sp  gate line, LNA current and comparator gating in PD
* ----------------------------------------------------------------------------

.include core_rig.sp

* active to 10 us, power-down from 10 to 30 us, then awake for 1 us so that
* the record holds the falling edge of PD
VPD  vpd 0 pwl(0 0 10u 0 10.005u {vdd} 30u {vdd} 30.005u 0)
RPD  vpd pd 1k

* the logic still searching, so that only PD gates the comparator
VDONE done 0 0

* strobe every microsecond for the whole run, as a stuck logic would
VSTR vstr 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
RSTR vstr strobe 1k

.save v(pd) v(vg) i(viln) v(xcore.xcmp.ck)
.tran 10n 31u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata powerdown.txt v(pd) v(vg) i(viln) v(xcore.xcmp.ck)
.endc

.end
