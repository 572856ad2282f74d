# The mirror with wide devices inside a wide guard ring kept far off. The pfets,
# the branch and the decoupling are wider than one row may be, and the pfet and
# decoupling widths do not split into equal rows on the 10 nm grid. One reference
# unit stands in each of three rows.
kit = "sky130A"

[unit]
w = 4.0
l = 2.0
fingers = 1

[cascode]
w = 6.0
l = 1.0
fingers = 1

[switch]
w = 0.42
l = 0.15
fingers = 1

[guard_ring]
width = 2.0
clearance = 4.0

[[cell]]
name = "mirror"
kind = "mirror"
reference = 3
copy = 3
rows = 3
pfet = { w = 20.01, l = 0.5, fingers = 3 }
branch = { w = 16.0, l = 1.0, fingers = 1 }
decoupling = { w = 30.01, l = 5.0, fingers = 2 }
