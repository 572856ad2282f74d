# The DAC's set with a unit of three fingers and a wide ring, to show that the source
# array stays clean in DRC and LVS with several fingers to a unit:
#   signoff run tests/cases/signoff/array_range.toml -D set=array_fingers -D build=build/range/array_fingers
kit = "sky130A"

[unit]
w = 3.0
l = 1.0
fingers = 3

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
inner = [10.0, 6.0]

# One thermometer segment: 16 units under one cascode, with its switch pair.
[[cell]]
name = "unit_cell"
kind = "unit_cell"
units = 16
rows = 2

# The switch row's heads, one for each weight: a cascode of the weight's fingers over a
# switch pair, whose source NS comes from the unit source array.
[[cell]]
name = "head_16"
kind = "unit_cell"
sources = false
units = 16
fold = 1

[[cell]]
name = "head_8"
kind = "unit_cell"
sources = false
units = 8
fold = 1

[[cell]]
name = "head_4"
kind = "unit_cell"
sources = false
units = 4
fold = 1

[[cell]]
name = "head_2"
kind = "unit_cell"
sources = false
units = 2
fold = 1

[[cell]]
name = "head_1"
kind = "unit_cell"
sources = false
units = 1
fold = 1

# The binary segments of 8, 4, 2 and 1 units with a spare (0), each centred on the array's middle.
[[cell]]
name = "cc_array"
kind = "cc_array"
map = [
  [2, 1, 1, 2],
  [1, 3, 4, 1],
  [1, 0, 3, 1],
  [2, 1, 1, 2],
]
counts = {1 = 8, 2 = 4, 3 = 2, 4 = 1}

# Bias: reference stack of 16 units taking IREF = 16 uA, a copy of 4 units, and the VBC branch.
[[cell]]
name = "mirror"
kind = "mirror"
reference = 16
copy = 4
rows = 2
pfet = { w = 4.0, l = 1.0, fingers = 4 }
branch = { w = 8.43, l = 20.0, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }

# The decoder and the retiming latches, one column for each segment.
[[cell]]
name = "logic_row"
kind = "logic_row"
pitch = 8.28

# The DAC: 16 rows of 17 units in one ring of dummy units, the mirror above as its bias with the
# reference stack's sources moved into the array, the heads above, and the logic row.
[block]
name = "embra_csdac8"
kind = "csdac8"
array = [16, 17]
dummy_rings = 1
bias = "mirror"
logic = "logic_row"
