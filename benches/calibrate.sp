calibrate cold boot of the whole chain with the logic
* ----------------------------------------------------------------------------
* calibrate.sp  cold boot, trim search and calibrated bias
* ----------------------------------------------------------------------------

.include top_rig.sp

.save v(clk) v(rst_n) v(done) v(sat) v(ical) i(vio1) i(vio2) i(vio3) i(vio4) i(viln)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.tran 5n 38u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata calibrate.txt v(clk) v(rst_n) v(done) v(sat) v(ical) i(vio1) i(vio2) i(vio3) i(vio4) i(viln) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.endc

.end
