# TOML allows nan as a float, and a width of nan must stop like any other bad length.
kit = "sky130A"

[unit]
w = nan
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
name = "unit_cell"
kind = "unit_cell"
units = 2
rows = 1
