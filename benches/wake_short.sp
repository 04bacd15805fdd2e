wake-up after a short power-down with the retained code
* ----------------------------------------------------------------------------
* wake_short.sp  calibration, 40 us of power-down, then wake-up
* ----------------------------------------------------------------------------

.include top_rig.sp

* The gate line is grounded and the LNA's drain drifts up through its
* cascode while PD is high, so the wake-up starts from the worst state.
.param pdstart=38u pdwidth=40u pdon=1

.save v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.tran 5n 84u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wake_short.txt v(pd) v(ical) v(vdsense) i(vio1) i(vio2) i(vio3) i(vio4) i(viln) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.endc

.end
