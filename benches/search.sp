* ----------------------------------------------------------------------------
* search.sp  calibration search on a rig with a held code
* ----------------------------------------------------------------------------

* Included after core_rig.sp or chain_rig.sp, ahead of the bench's own
* control section, so that the bench runs at the code that the calibration
* finds at its corner. The trials are operating points, and ICAL against
* VREFCAL stands for the comparator's decision, as the logic takes it: MSB
* first, a high ICAL clears the bit, HALF on at the end.

* The code's sources are altered rather than their parameters, so that no
* trial reloads the circuit. A later reset returns them to the rig's code.
* The high level is read from VDDA's own value, which needs no operating
* point of its own.

.save v(vdda) v(ical) v(vrefcal)

.control
set num_threads=1
let high = @vdda[dc]
set high = "$&high"
alter vb5 dc = 0
set code = 0
set weight = 32
foreach bit 5 4 3 2 1 0
  alter vb$bit dc = $high
  op
  if v(ical) gt v(vrefcal)
    alter vb$bit dc = 0
  else
    let sum = $code + $weight
    set code = "$&sum"
  end
  let half = $weight / 2
  set weight = "$&half"
end
alter vbh dc = $high
let code_found = $code
print code_found
.endc
