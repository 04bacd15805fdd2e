refloop loop gain of the reference's CTAT loop in the chain
* ----------------------------------------------------------------------------
* refloop.sp  reference CTAT loop stability, whole chain in place
* ----------------------------------------------------------------------------

.include chain_rig.sp

VSTR strobe 0 0

* gate line and comparator input closed
VJREP irep     sense   0
VJSNS lnasense vdsense 0
VJCMP ical     cmpinp  0

* ----------------------------------------------------------------------------
* Probe between X and MNA's gate
* ----------------------------------------------------------------------------

* The loop is probed with a series voltage and then a shunt current, and the
* two return ratios are combined, rather than broken with an L and a C. MNA's
* gate is most of the capacitance on X, and an L/C break takes it off X,
* which read the margin 16 to 20 deg high. The probe is a 0 V source, so the
* operating point is the closed loop's.
VPRB xg x  dc 0 ac 1
IPRB 0  xg dc 0 ac 0

.save v(x) v(xg) i(vprb) i(vir)

* ----------------------------------------------------------------------------
* Operating point and loop gain
* ----------------------------------------------------------------------------

.control
set num_threads=1

op
let ir_ua = i(vir) * 1e6
let x_v = v(x)
print ir_ua x_v

* voltage injection, return ratio with its sign turned
ac dec 50 10 1e10
let voltage_loop = -v(x) / v(xg)
set voltage_plot = $curplot

* current injection, current into X over current into MNA's gate
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 50 10 1e10
let current_loop = i(vprb) / (1 - i(vprb))

* A loop with negative feedback starts near 0 deg here, so its margin is
* 180 deg plus the phase at the crossing.
let voltage_loop = {$voltage_plot}.voltage_loop
let loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let phase_deg = phase_deg - 360 * (phase_deg[0] gt 90)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
print phase_margin_deg ugf_mhz
.endc

.end
