ota loop gain of the gate line in the whole chain
* ----------------------------------------------------------------------------
* ota.sp  gate-line loop stability over the VDSENSE range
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

.save v(vdda) v(irep) v(sense) v(lnasense) v(vdsense) v(vg) v(xlna.vcas) i(vir) i(virep) i(viota) i(viln)

* code found by the calibration at this corner
.include search.sp

* ----------------------------------------------------------------------------
* Loop gain at three VDSENSE levels, calibrated code then midscale
* ----------------------------------------------------------------------------

* The levels are the LNA's own drain at the bench cascode gate, the bottom of
* the range (0.45 V) and its top (VDDA - 0.95 V). The cascode gate is stepped
* twice to reach a level, since the LNA drain follows it almost one for one.
* A reset before the midscale pass returns the code's sources and the cascode
* gate to the rig's own values.

.control
set num_threads=1
set pass = 0
repeat 2

  if $pass = 1
    reset
  end

  set level = 0
  repeat 3
    op
    set target = 0
    if $level = 1
      set target = 0.45
    end
    if $level = 2
      let top = v(vdda) - 0.95
      set target = "$&top"
    end
    if $target > 0
      let cascode = v(xlna.vcas)
      set cascode = "$&cascode"
      repeat 2
        let stepped = $cascode + $target - v(vdsense)
        set cascode = "$&stepped"
        alter v.xlna.vcas dc = $cascode
        op
      end
    end

    let vdsense_v = v(vdsense)
    let headroom_v = v(vdda) - v(vg)
    let replica_ua = i(virep) * 1e6
    let replica_offset_mv = (v(irep) - v(vdsense)) * 1e3
    if $pass = 0
      if $level = 0
        let lna_drain_v = vdsense_v
        let lna_drain_margin_v = min(lna_drain_v - 0.45, v(vdda) - 0.95 - lna_drain_v)
        let ir_ua = i(vir) * 1e6
        let lna_current_ma = i(viln) * 1e3
        let lna_tracking_pct = (lna_current_ma * 1e3 / (16 * replica_ua) - 1) * 100
        let ota_supply_ua = i(viota) * 1e6
        print lna_drain_v lna_drain_margin_v ir_ua lna_current_ma lna_tracking_pct ota_supply_ua
      end
      print vdsense_v headroom_v replica_ua replica_offset_mv
    else
      let midscale_vdsense_v = vdsense_v
      let midscale_replica_ua = replica_ua
      let midscale_offset_mv = replica_offset_mv
      print midscale_vdsense_v midscale_replica_ua midscale_offset_mv
    end

    * A loop gain that is negative at DC starts near -180 deg, and so reads
    * as a negative margin rather than a good one.
    ac dec 50 10 1e9
    let loop = -(v(irep) - v(lnasense)) / v(sense)
    let gain_db = db(loop)
    let phase_deg = 180 / pi * cph(loop)
    let phase_deg = phase_deg - 360 * (phase_deg[0] gt 90)

    * A loop whose gain never reaches unity cannot oscillate. It reads
    * 180 deg at 0 MHz, and so fails the unity-gain row rather than a margin.
    let margin_deg = 180
    let crossing_mhz = 0
    if vecmax(gain_db) gt 0
      meas ac ugf when gain_db=0 fall=1
      meas ac phase_ugf find phase_deg at=$&ugf
      let margin_deg = 180 + phase_ugf
      let crossing_mhz = ugf / 1e6
    end
    if $pass = 0
      let dc_gain_db = gain_db[0]
      let phase_margin_deg = margin_deg
      let ugf_mhz = crossing_mhz
      print dc_gain_db phase_margin_deg ugf_mhz

      * The replica's drain sits (VG - VNC) / A1 off VDSENSE, and VG - VNC
      * reaches 0.9 V, so a 10 mV offset needs A1 = T / A2 of 90 or more.
      let replica_gain = mag(-(v(irep)[0] - v(lnasense)[0]) / v(vg)[0])
      let gain_needed_db = 20 * log10(90 * replica_gain)
      let gain_margin_db = dc_gain_db - gain_needed_db
      print replica_gain gain_needed_db gain_margin_db
    else
      let midscale_gain_db = gain_db[0]
      let midscale_margin_deg = margin_deg
      let midscale_ugf_mhz = crossing_mhz
      print midscale_gain_db midscale_margin_deg midscale_ugf_mhz
    end

    let next = $level + 1
    set level = "$&next"
  end
  let next = $pass + 1
  set pass = "$&next"
end
.endc

.end
