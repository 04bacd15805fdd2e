seabias_ref start-up after fast and slow ramps and a PD release
* ----------------------------------------------------------------------------
* startup.sp  reference start-up, two VDDA ramps and a PD release
* ----------------------------------------------------------------------------

* started is 1 only when the operating point is a live one (I_R above 2 uA,
* the zero state gives nA) and I_R stays within 5% of it over the last 10 us
* of each of the three runs.

.include lna.sp

.param vdd=1.8
.option method=gear
VDD   vdda 0 DC {vdd} PWL(0 0 10u {vdd})
VPDS  pds  0 DC 0 PWL(0 0 1 0)
RPD   pds  pd 10k
CPD   pd   0 50f
X1 vdda 0 pd ir ota cmp mir x x seabias_ref
VAM   ir ird 0
XDI   ird 0 bench_dac_input
XBL   vdda ota mir bench_bias_loads
XCL   vdda cmp bench_comparator_load

.control
set num_threads=1
* operating value: VDDA at its DC level, PD low
op
let vsup = v(vdda)
set vs = "$&vsup"
let iop = i(vam)
let op_ok = (iop gt 2e-6)

* 1) VDDA ramps from 0 in 10 us, PD low
* the DC values serve the transient's initial point: VDDA starts at 0
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 10u $vs ]
tran 5n 60u 0 20n
let lo1 = 0
let hi1 = 1
meas tran lo1 min i(vam) from=50u to=60u
meas tran hi1 max i(vam) from=50u to=60u
let ok1 = (lo1 gt 0.95*op1.iop) * (hi1 lt 1.05*op1.iop)

* 2) VDDA ramps from 0 in 1 ms, PD low
alter @vdd[pwl] = [ 0 0 1m $vs ]
tran 100n 1.06m 0 2u
let lo2 = 0
let hi2 = 1
meas tran lo2 min i(vam) from=1.05m to=1.06m
meas tran hi2 max i(vam) from=1.05m to=1.06m
let ok2 = (lo2 gt 0.95*op1.iop) * (hi2 lt 1.05*op1.iop)

* 3) VDDA up, PD high for 20 us, then PD falls in 100 ns through 10 kohm
alter @vdd[dc] = $vs
alter @vdd[pwl] = [ 0 $vs 1 $vs ]
alter @vpds[dc] = $vs
alter @vpds[pwl] = [ 0 $vs 20u $vs 20.1u 0 ]
tran 5n 60u 0 20n
let lo3 = 0
let hi3 = 1
meas tran lo3 min i(vam) from=50u to=60u
meas tran hi3 max i(vam) from=50u to=60u
let ok3 = (lo3 gt 0.95*op1.iop) * (hi3 lt 1.05*op1.iop)
* release: the last instant PD is above VDDA/2; settled: the last instant
* I_R is outside 5% of its operating value
let t_rel = vecmax((v(pd) gt 0.5*op1.vsup) * time)
let t_out = vecmax((abs(i(vam) / op1.iop - 1) gt 0.05) * time)
let pd_start_us = (t_out - t_rel) * 1e6
let t_out1 = vecmax((abs(i(vam) / op1.iop - 1) gt 0.01) * time)
let pd_settle1_us = (t_out1 - t_rel) * 1e6

let ir_op_ua = op1.iop * 1e6
let ramp10u_ratio = tran1.lo1 / op1.iop
let ramp1m_ratio = tran2.lo2 / op1.iop
let pdrel_ratio = lo3 / op1.iop
let started = op1.op_ok * tran1.ok1 * tran2.ok2 * ok3
print ir_op_ua ramp10u_ratio ramp1m_ratio pdrel_ratio
print pd_start_us pd_settle1_us
print started
.endc
.end
