# The mirror at the least of everything: every device on the kit's least width and
# length, one reference unit in one row, one copy unit, and the thinnest guard ring
# with the least clearance.
kit = "sky130A"

[unit]
w = 0.42
l = 0.15
fingers = 1

[cascode]
w = 0.42
l = 0.15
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
reference = 1
copy = 1
rows = 1
pfet = { w = 0.42, l = 0.15, fingers = 1 }
branch = { w = 0.42, l = 0.15, fingers = 1 }
decoupling = { w = 0.42, l = 0.15, fingers = 1 }
