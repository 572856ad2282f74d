* head bench: the five switch heads of the DAC's set, biased by its mirror, each on an ideal sink in place of its unit sources

vsupply vdd 0 {vdd}

* bias, with IREF of 16 uA into the reference stack
* VBN drives no unit source here, because ideal sinks stand in for the array.
iref vdd vbn 16u
xmirror vbn vbc 0 vdd mirror

* each head sinks its weight x 1 uA through NS and steers it to IOUTP
vout out 0 0.4
vp16 out p16 0
vn16 out n16 0
ins16 ns16 0 16u
xhead16 p16 n16 ns16 vbc vdd 0 0 vdd head_16
vp8 out p8 0
vn8 out n8 0
ins8 ns8 0 8u
xhead8 p8 n8 ns8 vbc vdd 0 0 vdd head_8
vp4 out p4 0
vn4 out n4 0
ins4 ns4 0 4u
xhead4 p4 n4 ns4 vbc vdd 0 0 vdd head_4
vp2 out p2 0
vn2 out n2 0
ins2 ns2 0 2u
xhead2 p2 n2 ns2 vbc vdd 0 0 vdd head_2
vp1 out p1 0
vn1 out n1 0
ins1 ns1 0 1u
xhead1 p1 n1 ns1 vbc vdd 0 0 vdd head_1

.control
dc vout 0.4 1.2 0.8
let ns_headroom_v = 10
let shift_pct = 0
let off_pa = 0
let missed = 0

* each head, and the worst of the five
foreach weight 16 8 4 2 1
  let sink = $weight * 1e-6
  if vecmax(abs(i(vp$weight) / sink - 1)) > 0.05
    let missed = missed + 1
  end
  let ns_v_$weight = v(ns$weight)[0]
  let shift_pct_$weight = 100 * abs(i(vp$weight)[1] - i(vp$weight)[0]) / sink
  let off_pa_$weight = 1e12 * vecmax(abs(i(vn$weight)))
  if ns_v_$weight < ns_headroom_v
    let ns_headroom_v = ns_v_$weight
  end
  if shift_pct_$weight > shift_pct
    let shift_pct = shift_pct_$weight
  end
  if off_pa_$weight > off_pa
    let off_pa = off_pa_$weight
  end
end

* figures, only when every head's IOUTP carries its sink at both voltages
if missed = 0
  let vbc_v = v(vbc)[0]
  print ns_headroom_v shift_pct off_pa vbc_v
  print ns_v_16 ns_v_8 ns_v_4 ns_v_2 ns_v_1
  print shift_pct_16 shift_pct_8 shift_pct_4 shift_pct_2 shift_pct_1
  print off_pa_16 off_pa_8 off_pa_4 off_pa_2 off_pa_1
end
.endc

.end
