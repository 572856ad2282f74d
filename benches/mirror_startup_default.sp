* mirror start-up bench: supply and IREF ramped from zero in 1 us, bias loaded by a DAC's worth of segments

* The rebuild set's wrapper, mirror_startup_rebuild.sp, sets the unit count again.
.param units = 16
.param ramp = 1u

vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* IREF ramps with the supply and, like the mirror that feeds it on a chip, cannot pull VBN above it
biref vdd reference i = {units * 1u} * min(time / {ramp}, 1) * max(0, min(1, (v(vdd) - v(vbn)) / 0.1))
vreference reference vbn 0
xmirror vbn vbc 0 vdd mirror

* the segment whose current is timed, and fifteen more as the gate load of the array
vsegment vdd segment_p 0
xsegment segment_p vdd vbn vbc vdd 0 0 vdd unit_cell
xload1 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload2 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload3 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload4 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload5 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload6 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload7 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload8 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload9 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload10 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload11 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload12 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload13 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload14 vdd vdd vbn vbc vdd 0 0 vdd unit_cell
xload15 vdd vdd vbn vbc vdd 0 0 vdd unit_cell

* The trapezoidal rule left a charge error at the switch's source that decayed over
* tens of microseconds at ss_cold with every node voltage settled. Gear does not.
.option method=gear

.control

* Steps of at most 0.5 us time the 25 us row to within 2 %. Finer steps tripled the
* run time with the extracted segments as load.
tran 10n 100u 0 500n
let last = length(time) - 1

* first step after the last one outside 0.5 % of the final value, so that a coarse
* step reads late and never early; a signal still outside at the end reads 1 s
let vbn_outside = abs(v(vbn) / v(vbn)[last] - 1) gt 0.005
let vbc_outside = abs(v(vbc) / v(vbc)[last] - 1) gt 0.005
let segment_outside = abs(i(vsegment) / i(vsegment)[last] - 1) gt 0.005
let vbn_time_us = 1e6 * vecmin(time + (time le vecmax(time * vbn_outside)))
let vbc_time_us = 1e6 * vecmin(time + (time le vecmax(time * vbc_outside)))
let segment_time_us = 1e6 * vecmin(time + (time le vecmax(time * segment_outside)))
let startup_us = vbc_time_us
if vbn_time_us > startup_us
  let startup_us = vbn_time_us
end
if segment_time_us > startup_us
  let startup_us = segment_time_us
end
let segment_ua = 1e6 * i(vsegment)[last]
let reference_ua = 1e6 * i(vreference)[last]

* figures, only when the segment ends up carrying IREF
if abs(segment_ua / reference_ua - 1) < 0.05
  print startup_us vbn_time_us vbc_time_us segment_time_us segment_ua reference_ua
end
.endc

.end
