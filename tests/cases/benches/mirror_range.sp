* mirror_range bench: the bias loop closes at the ends of the mirror's parameter range

* 1 uA suits every reference unit count of the range sets.
vsupply vdd 0 {vdd}
iref vdd reference 1u
vreference reference vbn 0
xmirror vbn vbc 0 vdd mirror

.control
op

* An open loop leaves the ideal IREF nowhere to go, and VBN then rises past the supply.
let vbn_headroom_v = v(vdd) - v(vbn)
let reference_ua = 1e6 * i(vreference)
let vbc_v = v(vbc)
let source_v = v(xmirror.nr)
print vbn_headroom_v reference_ua vbc_v source_v
.endc

.end
