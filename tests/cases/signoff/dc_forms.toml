# The DAC's dc bench alone, with its INL and DNL also read in mismatch samples, so that the short
# and release forms can be compared at tt and in the same samples.
#   signoff sim tests/cases/signoff/dc_forms.toml dc --schematic --corner tt --samples 2 -D form=short
#   signoff sim tests/cases/signoff/dc_forms.toml dc --schematic --corner tt --samples 2 -D form=release
include = "signoff/csdac8.limits.toml"
name = "dc_forms"

[vars]
build = "build/csdac8"
form = "short"

[library]
cells = ["embra_csdac8"]
layout = ""
schematic = "$build/spice/embra_csdac8.spice"

[[bench]]
name = "dc"
deck = "build/benches/dc_$form.spice"
post = "python3 -m embra.benches.dc --form $form"
minutes = 20

[[spec]]
name = "inl_sampled"
figure = "dc.inl_lsb"
max = 0.5
unit = "LSB"
cell = "embra_csdac8"
samples = 2
about = "largest |INL| in each of two mismatch samples, for the comparison of the forms"

[[spec]]
name = "dnl_sampled"
figure = "dc.dnl_lsb"
max = 0.5
unit = "LSB"
cell = "embra_csdac8"
samples = 2
about = "largest |DNL| in each of two mismatch samples, for the comparison of the forms"
