# The default devices with the least pfets and the reference in four rows, in a 100 um
# strip. The pfet block is the lowest item and stands in an upper shelf, whose jumpers
# fall into the channel below. One pair of shelves has jumpers of two nets that cross
# each other's tracks, so its lower shelf takes a channel of its own.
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
copy = 1
rows = 4
pfet = { w = 0.42, l = 1.0, fingers = 4 }
branch = { w = 8.0, l = 20.0, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }
width = 100.0
