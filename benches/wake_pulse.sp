wake-up after short PD pulses at the calibrated code
* ----------------------------------------------------------------------------
* wake_pulse.sp  wake-up after PD pulses of 20 ns to 1 us
* ----------------------------------------------------------------------------

.include core_rig.sp

VSTR strobe 0 0

* calibrated state, comparator gated
VDONE done 0 {vdd}

* Each transient starts from the operating point with PD low. The first pulse
* is 20 ns wide, and the control section widens it to 0.1, 0.3 and 1 us.
VPD vpd 0 dc 0 pwl(0 0 0.2u 0 0.205u {vdd} 0.22u {vdd} 0.225u 0)
RPD vpd pd 1k

* code found by the calibration at this corner
.include search.sp

.save v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled outputs at the found code, HALF on
op
wrdata wake_pulse_settled.txt v(ical) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

* each record runs 5 us past the falling edge of PD
tran 2n 5.22u
wrdata wake_pulse_20n.txt v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

alter @vpd[pwl] = [ 0 0 0.2u 0 0.205u $high 0.3u $high 0.305u 0 ]
tran 2n 5.3u
wrdata wake_pulse_100n.txt v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

alter @vpd[pwl] = [ 0 0 0.2u 0 0.205u $high 0.5u $high 0.505u 0 ]
tran 2n 5.5u
wrdata wake_pulse_300n.txt v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)

alter @vpd[pwl] = [ 0 0 0.2u 0 0.205u $high 1.2u $high 1.205u 0 ]
tran 2n 6.2u
wrdata wake_pulse_1u.txt v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)
.endc

.end
