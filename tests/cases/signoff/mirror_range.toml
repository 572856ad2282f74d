# DRC and LVS of the mirror on the parameter sets that push it to the ends of its range:
#   signoff run tests/cases/signoff/mirror_range.toml --only drc,lvs -D set=mirror_least -D build=build/range/mirror_least
# Those sets hold the mirror alone. This configuration has no bench, and an analog
# run without one fails its spec check, so make runs it with --only drc,lvs.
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
