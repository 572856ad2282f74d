# A head of two units with the cascode's two fingers for each, and no unit sources.
kit = "sky130A"

[unit]
w = 1.0
l = 0.5
fingers = 1

[cascode]
w = 1.0
l = 0.5
fingers = 2

[switch]
w = 0.42
l = 0.15
fingers = 1

[guard_ring]
width = 0.5
clearance = 0.5

[[cell]]
name = "head_2"
kind = "unit_cell"
sources = false
units = 2
