# The block does not name its logic row.
kit = "sky130A"

[sizing]
sigma_pct = 1.2
unit_ratio = 1.3333
unit_current_ua = 1.0
source_v = 0.2
coefficients = "params/mismatch/nfet_01v8.toml"

[unit]
w = 6.13
l = 4.6
fingers = 1

[cascode]
w = 6.13
l = 3.0
fingers = 1

[switch]
w = 2.0
l = 0.3
fingers = 1

[guard_ring]
width = 0.5
clearance = 0.5

[[cell]]
name = "guard_ring"
kind = "guard_ring"
inner = [10.0, 6.0]

[[cell]]
name = "unit_cell"
kind = "unit_cell"
units = 16
rows = 2

[[cell]]
name = "head_16"
kind = "unit_cell"
sources = false
units = 16

[[cell]]
name = "head_8"
kind = "unit_cell"
sources = false
units = 8

[[cell]]
name = "head_4"
kind = "unit_cell"
sources = false
units = 4

[[cell]]
name = "head_2"
kind = "unit_cell"
sources = false
units = 2

[[cell]]
name = "head_1"
kind = "unit_cell"
sources = false
units = 1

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

[[cell]]
name = "mirror"
kind = "mirror"
reference = 16
copy = 4
rows = 2
pfet = { w = 4.0, l = 1.0, fingers = 4 }
branch = { w = 8.43, l = 20.0, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }

[[cell]]
name = "logic_row"
kind = "logic_row"
pitch = 8.28

[block]
name = "embra_csdac8"
kind = "csdac8"
array = [16, 17]
dummy_rings = 1
bias = "mirror"
