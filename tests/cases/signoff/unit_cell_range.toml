# The unit cell with its sources on the parameter sets that push its rows to rule LU.2's
# reach. There is no bench, because the unit cell's decks are written for the project's own
# sets, so it runs in DRC and LVS alone and ends SIGNOFF PARTIAL:
#   signoff run tests/cases/signoff/unit_cell_range.toml -D set=unit_cell_lu2 -D build=build/range/unit_cell_lu2 --only drc,lvs
kind = "analog"
kit = "sky130"
name = "unit-cell-range-$set"

[vars]
set = "unit_cell_lu2"
build = "build/range/unit_cell_lu2"

[library]
cells = ["unit_cell"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/spice/{cell}.spice"
