# The default mirror in a strip wider than all of its rows together, so that every row
# stands in one shelf under one channel. No net needs a spine, and VBN and VBC are
# labelled on their metal 2 tracks.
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
name = "mirror"
kind = "mirror"
reference = 16
copy = 4
rows = 2
pfet = { w = 4.0, l = 1.0, fingers = 4 }
branch = { w = 8.0, l = 20.0, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }
width = 1000.0
