* switch row bench: the DAC's 19 heads drawn as one row, biased by its mirror, each segment on an ideal sink in place of its unit sources

vsupply vdd 0 {vdd}

* bias, with IREF of 16 uA into the reference stack
* VBN drives no unit source here, because ideal sinks stand in for the array.
iref vdd vbn 16u
xmirror vbn vbc 0 vdd mirror

* each segment sinks its weight x 1 uA through its NS net
* Net nsS is segment S's drain line, whose array label is csdac8.segment_labels(order)[S]:
* segments 0 to 14 are T2 T13 T6 T11 T15 T4 T8 T1 T7 T9 T5 T10 T14 T12 T3, and 15 to 18 are B8 B4 B2 B1.
ins0 ns0 0 16u
ins1 ns1 0 16u
ins2 ns2 0 16u
ins3 ns3 0 16u
ins4 ns4 0 16u
ins5 ns5 0 16u
ins6 ns6 0 16u
ins7 ns7 0 16u
ins8 ns8 0 16u
ins9 ns9 0 16u
ins10 ns10 0 16u
ins11 ns11 0 16u
ins12 ns12 0 16u
ins13 ns13 0 16u
ins14 ns14 0 16u
ins15 ns15 0 8u
ins16 ns16 0 4u
ins17 ns17 0 2u
ins18 ns18 0 1u

* switch drives, every segment on IOUTN until the control section steers it
vswp0 swp0 0 0
vswp1 swp1 0 0
vswp2 swp2 0 0
vswp3 swp3 0 0
vswp4 swp4 0 0
vswp5 swp5 0 0
vswp6 swp6 0 0
vswp7 swp7 0 0
vswp8 swp8 0 0
vswp9 swp9 0 0
vswp10 swp10 0 0
vswp11 swp11 0 0
vswp12 swp12 0 0
vswp13 swp13 0 0
vswp14 swp14 0 0
vswp15 swp15 0 0
vswp16 swp16 0 0
vswp17 swp17 0 0
vswp18 swp18 0 0
vswn0 swn0 0 {vdd}
vswn1 swn1 0 {vdd}
vswn2 swn2 0 {vdd}
vswn3 swn3 0 {vdd}
vswn4 swn4 0 {vdd}
vswn5 swn5 0 {vdd}
vswn6 swn6 0 {vdd}
vswn7 swn7 0 {vdd}
vswn8 swn8 0 {vdd}
vswn9 swn9 0 {vdd}
vswn10 swn10 0 {vdd}
vswn11 swn11 0 {vdd}
vswn12 swn12 0 {vdd}
vswn13 swn13 0 {vdd}
vswn14 swn14 0 {vdd}
vswn15 swn15 0 {vdd}
vswn16 swn16 0 {vdd}
vswn17 swn17 0 {vdd}
vswn18 swn18 0 {vdd}

* both buses held at the output
vout out 0 0.4
vp out ioutp 0
vn out ioutn 0

* the row's ports: NT1 to NT15, NB8 to NB1, SWP0 to SWP18, SWN0 to SWN18, VBC, IOUTP, IOUTN, VSS, VDD
xrow ns7 ns0 ns14 ns5 ns10 ns2 ns8 ns6 ns9 ns11 ns3 ns13 ns1 ns12 ns4 ns15 ns16 ns17 ns18
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ vbc ioutp ioutn 0 vdd csdac8_switch_row

* Solver and a start near the answer
* Without the .nodeset every point of the 20 sweeps fell back on gmin stepping, which took
* ten times as long on signoff's extraction of the row, and KLU solves its 63,000 resistors
* far faster than ngspice's default solver. KLU stops with "out of memory" on a .nodeset at a
* net that only voltage sources touch, so a stand-in must hold these nets through a resistor.
.options klu
.nodeset v(vbc)=0.83 v(vbn)=0.6
+ v(ns0)=0.2 v(ns1)=0.2 v(ns2)=0.2 v(ns3)=0.2 v(ns4)=0.2 v(ns5)=0.2 v(ns6)=0.2 v(ns7)=0.2 v(ns8)=0.2 v(ns9)=0.2
+ v(ns10)=0.2 v(ns11)=0.2 v(ns12)=0.2 v(ns13)=0.2 v(ns14)=0.2 v(ns15)=0.2 v(ns16)=0.2 v(ns17)=0.2 v(ns18)=0.2

.control
* Every figure lives in the const plot, which each sweep's plot reads and writes through.
* Each sweep's plot is destroyed once read, so a sweep that fails leaves no plot behind,
* its lines fail, and the count of finished sweeps, which each adds from its own points,
* stays short.
setplot const
let supply = @vsupply[dc]
compose weight_ua values 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 8 4 2 1
let full_scale = mean(weight_ua) * length(weight_ua) * 1e-6
let finished = 0
let missed = 0
let ns_headroom_v = 10
let shift_pct = 0
let off_pa = 0
let vbc_v = 0
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let shift_pct_$segment = 0
  let ns_v_$segment = 0
end

* each segment alone on IOUTP, the other 18 on IOUTN
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter vswp$segment dc = $&supply
  alter vswn$segment dc = 0
  dc vout 0.4 1.2 0.8
  let sink = weight_ua[$segment] * 1e-6
  if vecmax(abs(i(vp) / sink - 1)) > 0.05
    let missed = missed + 1
  end
  let shift_pct_$segment = 100 * abs(i(vp)[1] - i(vp)[0]) / sink
  if shift_pct_$segment > shift_pct
    let shift_pct = shift_pct_$segment
  end
  let finished = finished + length(i(vp)) / 2
  destroy $curplot
  alter vswp$segment dc = 0
  alter vswn$segment dc = $&supply
end

* all 19 on IOUTP, the DAC's full scale
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter vswp$segment dc = $&supply
  alter vswn$segment dc = 0
end
dc vout 0.4 1.2 0.8
if vecmax(abs(i(vp) / full_scale - 1)) > 0.05
  let missed = missed + 1
end
let off_pa = 1e12 * vecmax(abs(i(vn)))
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let ns_v_$segment = v(ns$segment)[0]
  if ns_v_$segment < ns_headroom_v
    let ns_headroom_v = ns_v_$segment
  end
end
let vbc_v = v(vbc)[0]
let finished = finished + length(i(vn)) / 2
destroy $curplot

* figures, only when all 20 sweeps finished and every steered current matched its sinks
if finished = 20
  if missed = 0
    print shift_pct off_pa ns_headroom_v vbc_v
    print shift_pct_0 shift_pct_1 shift_pct_2 shift_pct_3 shift_pct_4 shift_pct_5 shift_pct_6
    print shift_pct_7 shift_pct_8 shift_pct_9 shift_pct_10 shift_pct_11 shift_pct_12
    print shift_pct_13 shift_pct_14 shift_pct_15 shift_pct_16 shift_pct_17 shift_pct_18
    print ns_v_0 ns_v_1 ns_v_2 ns_v_3 ns_v_4 ns_v_5 ns_v_6 ns_v_7 ns_v_8 ns_v_9
    print ns_v_10 ns_v_11 ns_v_12 ns_v_13 ns_v_14 ns_v_15 ns_v_16 ns_v_17 ns_v_18
  end
end
.endc

.end
