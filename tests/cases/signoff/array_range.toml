# The DAC's source array, switch row, bias strip and whole block on the parameter sets that push
# the unit and the ring to the ends of their ranges. array_least's narrow array puts the switch
# row in seven tiers, and its bias strip and logic row stand out past the array's left edge.
# It has no bench, because the bench's rows hold only for the DAC's own unit, so it runs in
# DRC, LVS and extraction alone and ends SIGNOFF PARTIAL:
#   signoff run tests/cases/signoff/array_range.toml -D set=array_least -D build=build/range/array_least --only drc,lvs,pex
kind = "analog"
kit = "sky130"
name = "array-range-$set"

[vars]
set = "array_least"
build = "build/range/array_least"

[library]
cells = ["csdac8_array", "csdac8_switch_row", "csdac8_bias", "embra_csdac8"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/spice/{cell}.spice"

