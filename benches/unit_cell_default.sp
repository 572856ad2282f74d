* unit_cell bench: output compliance and off-side current of one cascoded segment, on each side

* The unit count sets the reference at 1 uA a unit, as the plan's bias does.
* The rebuild set's wrapper, unit_cell_rebuild.sp, overrides it.
.param units = 16

vsupply vdd 0 {vdd}

* bias, with IREF into the reference stack
iref vdd reference {units * 1u}
vreference reference vbn 0
xmirror vbn vbc 0 vdd mirror

* two segments under test, one steering to IOUTP and one to IOUTN
vout out 0 0.4
vpositive_on out positive_p 0
vpositive_off out positive_n 0
xpositive positive_p positive_n vbn vbc vdd 0 0 vdd unit_cell
vnegative_off out negative_p 0
vnegative_on out negative_n 0
xnegative negative_p negative_n vbn vbc 0 vdd 0 vdd unit_cell

.control
dc vout 0.4 1.2 0.8
let reference = i(vreference)[0]
let positive_sum = i(vpositive_on) + i(vpositive_off)
let negative_sum = i(vnegative_on) + i(vnegative_off)

* figures, only when each segment carries the reference at both voltages
if vecmax(abs(positive_sum / reference - 1)) < 0.05 & vecmax(abs(negative_sum / reference - 1)) < 0.05
  let positive_shift_pct = 100 * abs(i(vpositive_on)[1] - i(vpositive_on)[0]) / i(vpositive_on)[0]
  let negative_shift_pct = 100 * abs(i(vnegative_on)[1] - i(vnegative_on)[0]) / i(vnegative_on)[0]
  let shift_pct = positive_shift_pct
  if negative_shift_pct > shift_pct
    let shift_pct = negative_shift_pct
  end
  let positive_off_pa = 1e12 * vecmax(abs(i(vpositive_off)))
  let negative_off_pa = 1e12 * vecmax(abs(i(vnegative_off)))
  let off_pa = positive_off_pa
  if negative_off_pa > off_pa
    let off_pa = negative_off_pa
  end
  let reference_ua = 1e6 * reference
  let ns_v = v(xpositive.ns)[0]
  let vbc_v = v(vbc)[0]
  print shift_pct off_pa positive_shift_pct negative_shift_pct positive_off_pa negative_off_pa reference_ua ns_v vbc_v
end
.endc

.end
