# The set that the review of the revised plan reported for rule LU.2.
# Ten units in two rows under a cascode of 30 fingers, with the rebuild set's switch.
kit = "sky130A"

[unit]
w = 4.77
l = 0.5
fingers = 2

[cascode]
w = 5.81
l = 3.42
fingers = 3

[switch]
w = 1.5
l = 0.18
fingers = 2

[guard_ring]
width = 1.13
clearance = 0.84

[[cell]]
name = "unit_cell"
kind = "unit_cell"
units = 10
rows = 2
