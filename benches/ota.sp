ota loop gain of the gate line in the whole chain
* ----------------------------------------------------------------------------
* ota.sp  gate-line loop stability at three VDSENSE levels
* ----------------------------------------------------------------------------

.include chain_rig.sp

VSTR strobe 0 0

* reference loop and comparator input closed
VJX   x    xg     0
VJCMP ical cmpinp 0

* ----------------------------------------------------------------------------
* Loop break at the first stage's input
* ----------------------------------------------------------------------------

* The LNA drain returns to the other input through VDSENSE. On its own that
* path is positive feedback with a DC gain near 27, so breaking SENSE alone
* leaves an unstable remainder. VDSENSE is broken too and held at AC ground,
* and the return is taken as the difference of both inputs.
LBRK irep     sense   1e6
CINJ inj      sense   1
VINJ inj      0       dc 0 ac 1
LBRS lnasense vdsense 1e6
CGND vdsense  0       1

.save v(vdda) v(irep) v(sense) v(lnasense) v(vdsense) v(vg) i(vir) i(virep) i(viota) i(viln)

* ----------------------------------------------------------------------------
* Loop gain at the LNA's own VDSENSE, then at both ends of its range
* ----------------------------------------------------------------------------

.control
set num_threads=1

* LNA as it is
op
let vdsense_v = v(vdsense)
let vg_v = v(vg)
let ir_ua = i(vir) * 1e6
let replica_ua = i(virep) * 1e6
let lna_current_ma = i(viln) * 1e3
let lna_tracking_pct = (lna_current_ma * 1e3 / (16 * replica_ua) - 1) * 100
let replica_offset_mv = (v(irep) - v(vdsense)) * 1e3
let ota_supply_ua = i(viota) * 1e6
print vdsense_v vg_v ir_ua replica_ua lna_current_ma lna_tracking_pct replica_offset_mv ota_supply_ua

* A loop gain that is negative at DC starts near -180 deg, and so reads as a
* negative margin rather than a good one.
ac dec 50 10 1e9
let loop = -(v(irep) - v(lnasense)) / v(sense)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let phase_deg = phase_deg - 360 * (phase_deg[0] gt 90)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg
meas ac ugf_nominal when gain_db=0 fall=1
meas ac phase_nominal find phase_deg at=$&ugf_nominal
let phase_margin_deg = 180 + phase_nominal
let ugf_mhz = ugf_nominal / 1e6
print phase_margin_deg ugf_mhz

* low end of VDSENSE
* The cascode gate is stepped three times to bring VDSENSE to each end, since
* the LNA drain follows the cascode gate almost one for one.
set cascode = 1.25
set target = 0.3
repeat 3
  op
  let stepped = $cascode + $target - v(vdsense)
  set cascode = "$&stepped"
  alterparam vcas = $cascode
  reset
end
op
let vdsense_v = v(vdsense)
let replica_offset_mv = (v(irep) - v(vdsense)) * 1e3
print vdsense_v replica_offset_mv

ac dec 50 10 1e9
let loop = -(v(irep) - v(lnasense)) / v(sense)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let phase_deg = phase_deg - 360 * (phase_deg[0] gt 90)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg
meas ac ugf_low when gain_db=0 fall=1
meas ac phase_low find phase_deg at=$&ugf_low
let phase_margin_deg = 180 + phase_low
let ugf_mhz = ugf_low / 1e6
print phase_margin_deg ugf_mhz

* high end of VDSENSE
op
let top = v(vdda) - 0.95
set target = "$&top"
repeat 3
  op
  let stepped = $cascode + $target - v(vdsense)
  set cascode = "$&stepped"
  alterparam vcas = $cascode
  reset
end
op
let vdsense_v = v(vdsense)
let replica_offset_mv = (v(irep) - v(vdsense)) * 1e3
print vdsense_v replica_offset_mv

ac dec 50 10 1e9
let loop = -(v(irep) - v(lnasense)) / v(sense)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let phase_deg = phase_deg - 360 * (phase_deg[0] gt 90)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg
meas ac ugf_high when gain_db=0 fall=1
meas ac phase_high find phase_deg at=$&ugf_high
let phase_margin_deg = 180 + phase_high
let ugf_mhz = ugf_high / 1e6
print phase_margin_deg ugf_mhz
.endc

.end
