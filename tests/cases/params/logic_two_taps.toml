# The logic row at a pitch over the 10 um tap distance, so that every column takes a middle tap.
kit = "sky130A"

[unit]
w = 8.0
l = 6.0
fingers = 1

[cascode]
w = 8.0
l = 4.0
fingers = 1

[switch]
w = 2.0
l = 0.3
fingers = 1

[guard_ring]
width = 0.5
clearance = 0.5

[[cell]]
name = "logic_row"
kind = "logic_row"
pitch = 10.58
