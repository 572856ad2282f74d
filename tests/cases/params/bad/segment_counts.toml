# The map holds two units of segment 2, and counts says one.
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
name = "cc_array"
kind = "cc_array"
map = [
  [1, 2],
  [2, 1],
]
counts = {1 = 2, 2 = 1}
