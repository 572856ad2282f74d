# A parameter set cut off in the middle of a table header.
kit = "sky130A"

[unit
w = 1.0
