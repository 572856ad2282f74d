# The logic row on the parameter sets that take its pitch to its ends and through a middle tap:
#   signoff run tests/cases/signoff/logic_range.toml -D set=logic_least -D build=build/range/logic_least
# Its bench holds CLK high, so that every latch is transparent, and checks that the
# extracted row decodes the code. The kit's own views give the cells' timing.
kind = "analog"
kit = "sky130"
name = "logic-range-$set"

[vars]
set = "logic_least"
build = "build/range/logic_least"

[library]
cells = ["logic_row"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/spice/{cell}.spice"

[[cell]]
name = "logic_row"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "logic_range"
deck = "tests/cases/benches/logic_range.sp"

[[spec]]
name = "switches_follow_code"
figure = "logic_range.wrong_outputs"
max = 0
unit = "outputs"
cell = "logic_row"
about = "switch outputs more than a tenth of the supply away from their rail, over sixteen codes with CLK held high"
