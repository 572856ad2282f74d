# The mirror's width is zero.
kit = "sky130A"

[unit]
w = 2.0
l = 1.0
fingers = 2

[cascode]
w = 2.0
l = 0.5
fingers = 1

[switch]
w = 0.42
l = 0.15
fingers = 1

[guard_ring]
width = 0.5
clearance = 0.5

[[cell]]
name = "mirror"
kind = "mirror"
reference = 24
copy = 6
rows = 4
pfet = { w = 0.42, l = 0.15, fingers = 16 }
branch = { w = 1.0, l = 2.0, fingers = 5 }
decoupling = { w = 3.0, l = 3.0, fingers = 4 }
width = 0.0
