# The mirror on the parameter sets that push it to the ends of its range:
#   signoff run tests/cases/signoff/mirror_range.toml -D set=mirror_least -D build=build/range/mirror_least
# Those sets hold the mirror alone, so its own benches, which also take a segment, do
# not fit them. A bench of its own shows that the bias loop closes at each set.
kind = "analog"
kit = "sky130"
name = "mirror-range-$set"

[vars]
set = "mirror_least"
build = "build/range/mirror_least"

[library]
cells = ["mirror"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/spice/{cell}.spice"

[[cell]]
name = "mirror"
parasitics = "rc"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "mirror_range"
deck = "tests/cases/benches/mirror_range.sp"

[[spec]]
name = "loop_closed"
figure = "mirror_range.vbn_headroom_v"
min = 0.2
unit = "V"
cell = "mirror"
corners = ["tt"]
reason = "the range sets are sized for their drawing, not for a bias at the extremes; mirror_long's 0.5/20 um units do not bias at ss_hot, which signoff/pending lists"
about = "supply less VBN with 1 uA of IREF: the reference stack takes IREF only when the loop through VBC has closed"
