seabias_ref operating currents, power-down current and drift
* ----------------------------------------------------------------------------
* reference.sp  reference currents, leakage and drift from 0 to 85 C
* ----------------------------------------------------------------------------

* The sinks pull from diodes on their own supply VLS, so VDD carries the
* block's own current with the IR copy. PD is high for the first 20 us.

.include lna.sp

.param vdd=1.8
.option method=gear
VDD   vdda 0 DC {vdd}
VLS   vls  0 DC {vdd}
VPDS  pds  0 DC {vdd} PWL(0 {vdd} 20u {vdd} 20.1u 0)
RPD   pds  pd 10k
CPD   pd   0 50f
X1 vdda 0 pd ir ota cmp mir x x seabias_ref
VAM   ir ird 0
XDI   ird 0 bench_dac_input
VA1   otad ota 0
VA2   cmpd cmp 0
VA3   mird mir 0
XBL   vls otad mird bench_bias_loads
XCL   vls cmpd bench_comparator_load

.control
set num_threads=1
tran 10n 80u 0 50n
meas tran i_pd_vdda avg i(vdd) from=10u to=20u
meas tran i_pd_vls avg i(vls) from=10u to=20u
meas tran i_ir avg i(vam) from=70u to=80u
meas tran i_ota avg i(va1) from=70u to=80u
meas tran i_cmp avg i(va2) from=70u to=80u
meas tran i_mir avg i(va3) from=70u to=80u
meas tran i_vdda avg i(vdd) from=70u to=80u
let ir_ua = i_ir * 1e6
let ibota_ua = i_ota * 1e6
let ibcmp_ua = i_cmp * 1e6
let ibmir_ua = i_mir * 1e6
let supply_ua = -i_vdda * 1e6
let total_ua = (-i_vdda + i_ota + i_cmp + i_mir) * 1e6
let pd_vdda_na = -i_pd_vdda * 1e9
let pd_na = -(i_pd_vdda + i_pd_vls) * 1e9
* drift: PD low, DC sweep of temperature, I_R relative to 27 C
alter @vpds[dc] = 0
dc temp 0 85 1
let i0 = i(vam)[0]
let i27 = i(vam)[27]
let i85 = i(vam)[85]
let drift0_pct = (i0 / i27 - 1) * 100
let drift85_pct = (i85 / i27 - 1) * 100
let drift_pp_pct = (vecmax(i(vam)) - vecmin(i(vam))) / i27 * 100
print tran1.ir_ua tran1.ibota_ua tran1.ibcmp_ua tran1.ibmir_ua tran1.supply_ua tran1.total_ua tran1.pd_vdda_na tran1.pd_na
print drift0_pct drift85_pct drift_pp_pct
.endc
.end
