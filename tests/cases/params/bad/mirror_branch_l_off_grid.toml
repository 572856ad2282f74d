# The branch's length lies 5 nm off the 10 nm device grid.
kit = "sky130A"

[unit]
w = 1.0
l = 0.5
fingers = 1

[cascode]
w = 1.0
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
reference = 16
copy = 4
rows = 2
pfet = { w = 2.0, l = 2.0, fingers = 2 }
branch = { w = 0.5, l = 10.005, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }
