# The switch is 10 nm narrower than the kit allows.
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
w = 0.41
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
