# The mirror with every length at 20 um, the longest that the kit's models cover: a long
# branch, long pfets, long decoupling, and units and cascodes as long, on narrow widths.
kit = "sky130A"

[unit]
w = 0.5
l = 20.0
fingers = 1

[cascode]
w = 0.42
l = 20.0
fingers = 1

[switch]
w = 0.42
l = 0.15
fingers = 1

[guard_ring]
width = 0.29
clearance = 0.3

[[cell]]
name = "mirror"
kind = "mirror"
reference = 2
copy = 1
rows = 2
pfet = { w = 0.42, l = 20.0, fingers = 2 }
branch = { w = 0.42, l = 20.0, fingers = 3 }
decoupling = { w = 2.0, l = 20.0, fingers = 1 }
