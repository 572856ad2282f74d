# The unit is 10 nm longer than the kit's models cover.
kit = "sky130A"

[unit]
w = 1.0
l = 20.01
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
name = "unit_cell"
kind = "unit_cell"
units = 2
rows = 1
