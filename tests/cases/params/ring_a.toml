# The default set with only its guard ring's width and clearance and the standalone ring's inner box
# changed. Before the corner gaps of the ring's contact strips kept mcon.2, it failed DRC at the ring's corners.
kit = "sky130A"

# First estimate of the 1 uA unit source, in weak inversion. embra size replaces it in the DAC's set.
[unit]
w = 8.0
l = 6.0
fingers = 1

# Cascode finger for each unit of weight: 16 units take a 128/4 cascode.
[cascode]
w = 8.0
l = 4.0
fingers = 1

[switch]
w = 2.0
l = 0.3
fingers = 1

[guard_ring]
width = 0.6
clearance = 0.65

[[cell]]
name = "guard_ring"
kind = "guard_ring"
inner = [12.35, 4.4]

[[cell]]
name = "unit_cell"
kind = "unit_cell"
units = 16
rows = 2

# Binary segments of 8, 4, 2 and 1 units with a spare (0), each centred on the array's middle.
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

# Bias of the DAC. The branch's source device sets VBC so that the reference stack's
# sources sit near 0.2 V at tt, and the pfets leave the copy at least 0.45 V at ss_cold.
[[cell]]
name = "mirror"
kind = "mirror"
reference = 16
copy = 4
rows = 2
pfet = { w = 4.0, l = 1.0, fingers = 4 }
branch = { w = 8.0, l = 20.0, fingers = 1 }
decoupling = { w = 8.0, l = 8.0, fingers = 2 }

# The DAC's decoder and retiming latches, one column for each segment.
[[cell]]
name = "logic_row"
kind = "logic_row"
pitch = 8.28
