comparator offset and headroom, biased by the reference
* ----------------------------------------------------------------------------
* comparator.sp  comparator offset from a slow input ramp
* ----------------------------------------------------------------------------

.include ../ip/seabias_ref.sp
.include ../ip/seabias_cmp.sp
.include lna.sp

* The comparator takes VDDA through an ammeter. The reference's other
* outputs go into diodes like their blocks' own inputs, so that the
* comparator sees the reference's real bias at each corner.
VDDA  vdda 0      {vdd}
VICMP vdda vddcmp 0
VPD   pd   0      0

XREF vdda 0 pd ir ibota ibcmp ibmir x x seabias_ref
XDI  ir   0 bench_dac_input
XBL  vdda ibota ibmir bench_bias_loads

* INP through its pin resistance, 10 mV in 10 us; INN at 0.5 V through 1 kohm
VREF vref 0 0.5
RREF vref inn 1k
VRMP vrmp 0   pwl(0 0.495 1u 0.495 11u 0.505)
RRMP vrmp inp 1k

* strobe every 200 ns through 1 kohm, 5 ns edges
VSTR vstr 0 pulse(0 {vdd} 0.5u 5n 5n 95n 200n)
RSTR vstr strobe 1k

XCMP vddcmp 0 pd ibcmp inp inn strobe cmp seabias_cmp
CCMP cmp 0 5f

.save v(cmp) v(vdda) v(xcmp.tail) i(vicmp)
.tran 2n 11.5u

.control
set num_threads=1
run
let half = mean(v(vdda))/2
meas tran tflip WHEN v(cmp)=$&half RISE=1 TD=1u
let offset_mv = (tflip - 1u)/10u*10 - 5
meas tran tailmax MAX v(xcmp.tail) FROM=1u TO=11u
let headroom_v = mean(v(vdda)) - tailmax
meas tran iavg AVG i(vicmp) FROM=1u TO=11u
let supply_ua = iavg*1e6
print offset_mv headroom_v supply_ua
.endc

.end
