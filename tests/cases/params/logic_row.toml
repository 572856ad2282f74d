# The DAC's device sizes with the logic row alone, at the DAC's pitch of 8.28 um.
# It stands in for params/csdac8.toml until that set holds its logic_row cell.
kit = "sky130A"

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
name = "logic_row"
kind = "logic_row"
pitch = 8.28
