* cc_array bench: each segment's current against its unit count, at the working drain voltage

.param drain = 0.25

vsupply vdd 0 {vdd}

* segment 1 sets the gate for 1 uA a unit
* The 1 GOhm shunt gives the 8 uA a path when D1 is open, so the loop rails and the guard below drops the figures.
iref vdd reference 8u
rshunt reference 0 1g
vd1 reference d1 0
vtarget target 0 {drain}
bgate g 0 v = max(0, min({vdd}, 0.6 + 1000 * (v(reference) - v(target))))

* the other segments at segment 1's drain voltage
edrain drain 0 d1 0 1
vd2 drain d2 0
vd3 drain d3 0
vd4 drain d4 0

xarray g d1 d2 d3 d4 0 vdd cc_array

* A start near the answer. Without it the operating point of the extracted array
* falls back on gmin stepping, which makes a run of the rebuild set about three times as
* long (benches/README.md, section cc_array).
.nodeset v(g) = 0.6 v(d1) = {drain} v(d2) = {drain} v(d3) = {drain} v(d4) = {drain}

.control
op
let unit = i(vd1) / 8
let error2_pct = 100 * (i(vd2) / (4 * unit) - 1)
let error3_pct = 100 * (i(vd3) / (2 * unit) - 1)
let error4_pct = 100 * (i(vd4) / unit - 1)

* figures, only when the 8 uA reaches segment 1 at its working drain voltage
if abs(i(vd1) / 8u - 1) < 0.01 & abs(v(d1) - v(target)) < 0.01
  let ratio_pct = abs(error2_pct)
  if abs(error3_pct) > ratio_pct
    let ratio_pct = abs(error3_pct)
  end
  if abs(error4_pct) > ratio_pct
    let ratio_pct = abs(error4_pct)
  end
  let unit_error_pct = error4_pct
  let gate_v = v(g)
  print ratio_pct unit_error_pct error2_pct error3_pct gate_v
end
.endc

.end
