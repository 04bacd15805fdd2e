* ----------------------------------------------------------------------------
* search.sp  calibration search on a rig with a held code
* ----------------------------------------------------------------------------

* Included after core_rig.sp or chain_rig.sp, ahead of the bench's own
* control section, so that the bench runs at the code that the calibration
* finds at its corner. The trials are operating points, and ICAL against
* VREFCAL stands for the comparator's decision, as the logic takes it: MSB
* first, a high ICAL clears the bit, HALF on at the end.

.save v(ical) v(vrefcal)

.control
set num_threads=1
let code_found = 0
let weight = 32
let bit = 5
alterparam c5=0
reset
while bit ge 0
  alterparam c$&bit=1
  reset
  op
  if v(ical) gt v(vrefcal)
    alterparam c$&bit=0
  else
    let code_found = code_found + weight
  end
  let weight = weight / 2
  let bit = bit - 1
end
alterparam ch=1
reset
print code_found
.endc
