# Second parameter set: every size of the default set changed, to show that the
# primitives stay clean in DRC and LVS away from the sizes they were drawn at.
kit = "sky130A"

# The unit is kept large enough for the 2 % of the primitives' own unit_mismatch row. The
# cc_array bench at ff_cold gave 2.006 % at a length of 2.5 um and 1.92 % at 3.5 um.
[unit]
w = 4.2
l = 4.5
fingers = 2

[cascode]
w = 4.0
l = 1.5
fingers = 2

[switch]
w = 1.5
l = 0.18
fingers = 2

[guard_ring]
width = 0.7
clearance = 0.8

[[cell]]
name = "guard_ring"
kind = "guard_ring"
inner = [7.5, 12.0]

[[cell]]
name = "unit_cell"
kind = "unit_cell"
units = 8
rows = 1

# Two rows of eight holding the same segments as the default set, so that the
# benches find the same ports. Each segment's units pair up point-symmetrically
# about the middle; the 1-unit segment pairs with the spare (0).
[[cell]]
name = "cc_array"
kind = "cc_array"
map = [
  [1, 2, 1, 3, 4, 1, 2, 1],
  [1, 2, 1, 0, 3, 1, 2, 1],
]
counts = {1 = 8, 2 = 4, 3 = 2, 4 = 1}

[[cell]]
name = "mirror"
kind = "mirror"
reference = 8
copy = 2
rows = 1
pfet = { w = 1.5, l = 1.0, fingers = 3 }
branch = { w = 2.0, l = 10.0, fingers = 1 }
decoupling = { w = 5.0, l = 4.0, fingers = 1 }

# Two sites wider than the default, so that every column holds more filler.
[[cell]]
name = "logic_row"
kind = "logic_row"
pitch = 9.2
