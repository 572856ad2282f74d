* mirror bench: the bias voltages, the bias current and how well a segment copies IREF

* The unit count sets IREF at 1 uA a unit. The rebuild set's wrapper, mirror_rebuild.sp, overrides it.
.param units = 16

vsupply vdd 0 {vdd}

* bias, with its own supply current read apart from IREF's
iref vdd reference {units * 1u}
vreference reference vbn 0
vbias vdd bias_vdd 0
xmirror vbn vbc 0 bias_vdd mirror

* one segment of the same unit count, steered to an output at mid-range
vout out 0 0.8
vsegment out segment_p 0
xsegment segment_p segment_n vbn vbc vdd 0 0 vdd unit_cell
vsegment_off vdd segment_n 0

* thermal voltage at the run's temperature
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
rthermal thermal 0 1meg

.control
op
let reference = i(vreference)
let copy_pct = 100 * abs(i(vsegment) / reference - 1)
let bias_ua = 1e6 * i(vbias)
let source_v = v(xmirror.nr)
let source_ut = source_v / v(thermal)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
print copy_pct bias_ua source_ut source_v vbn_v vbc_v
.endc

.end
