# Benches of the primitives

Each deck here is a plain ngspice deck that `signoff` runs on the extracted cells, with resistance and capacitance extracted, at the corners of `signoff/primitives.toml`. The rows that judge them are in the same file.

## Unit cell

The deck biases a reference unit cell, with IOUTP and IOUTN tied to VBN, from 1 uA a unit. Two more unit cells share its VBN and VBC. One steers its current to IOUTP and the other to IOUTN, and both outputs are swept from 0.4 V to 1.2 V. The figures are the worse on-side shift of the two, relative to the on current at 0.4 V, and the largest off-side current of either. The deck prints nothing unless each cell's two sides add up to the reference within 5 % at both voltages, so a side that is broken or steered the wrong way leaves the rows without a figure, and they fail.

The VBC generator belongs to the bias mirror, which is not drawn yet. Until it is, an ideal loop in the bench sets VBC so that the reference cell's sources sit at 0.2 V, as the plan asks.

The rebuild set's cell holds 8 units, not 16, so `unit_cell_rebuild.sp` includes the default deck and sets the unit count again. ngspice takes the last value of a parameter, and the deck prints the reference current so that a run shows which one it used.

## Common-centroid array

Segment 1 (8 units) takes 8 uA, and an ideal loop drives the common gate G so that its drain sits at 0.25 V. The other segments are held at the same drain voltage. The figures are the largest error of segments 2 to 4 against their unit counts, and the error of the 1-unit segment, whose sigma over 40 mismatch samples is the unit mismatch row. Nothing is printed unless segment 1 carries 8 uA within 1 % at its working drain voltage. A `.nodeset` starts the operating point near the answer, because without it the extracted rebuild array fell back on gmin stepping and took about 50 s a run instead of 5 s.

## Results

These are the worst values over tt, ss_hot_high and ff_cold, and the mismatch sigma at tt, from `signoff run signoff/primitives.toml` on each parameter set. Both runs end in SIGNOFF OPEN only because of the guard ring's LVS row, which `signoff/pending` explains.

| Row | Limit | Default set | Rebuild set | Worst corner |
| --- | --- | --- | --- | --- |
| segment_compliance | at most 0.098 % | 0.055 % | 0.086 % | ss_hot_high |
| off_current | at most 980 pA | 24.9 pA | 14.1 pA | ss_hot_high |
| segment_ratio | at most 0.098 % | 0.012 % | 0.025 % | ff_cold |
| unit_mismatch | sigma at most 2 % | 0.90 % | 1.14 % | tt |

## Checks of the measurements

`tests/test_benches.py` runs each deck with a stand-in cell from `tests/cases/benches/`, whose currents are set by hand, and compares the printed figures with values worked out by hand. A side whose current rises 0.13 % a volt must read a shift of 0.104 %, whichever side it is on. A 2 nA leak must read 2000 pA on either side. The largest of three unequal segment errors must come out whatever their order, and the unit error must keep its sign. A stand-in that misses the reference must leave the figures unprinted.

The off-side current at tt and ff_cold is set by the simulator rather than the device. ngspice puts its gmin of 1 pS across each junction, so at 1.2 V a switch of one finger reads 1.2 pA and one of two fingers 2.4 pA, which is what the default and rebuild runs print. The 25 pA at ss_hot_high is the switch's own leakage at 125 C.
