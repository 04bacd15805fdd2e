recalibrate cold boot with ICALEN low, then ICALEN high and a second search
* ----------------------------------------------------------------------------
* recalibrate.sp  ICALEN-low boot, ICAL off, restart by RST_N
* ----------------------------------------------------------------------------

.include top_rig.sp

* DONE rises near 33.5 us. ICAL's pin has decayed for 4 us before its current
* is read, since its board pole holds 0.5 V for 250 ns a decade. ICALEN rises
* at 39.6 us and RST_N pulses at 43.6 us, so the second search runs with
* ICALEN high and its DONE rises near 75.5 us.
.param icalen=0 icalen_high_at=39.6u rststart=43.6u rston=1

.save v(clk) v(rst_n) v(done) v(sat) v(ical) v(icalen) i(vdda)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.tran 5n 77u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata recalibrate.txt v(clk) v(rst_n) v(done) v(sat) v(ical) v(icalen) i(vdda) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5)
.endc

.end
