# Sizing of the segment stack

A segment of `embra_csdac8` is a stack of unit sources, one cascode sized with the segment's weight and a switch pair, biased by the `mirror` primitive. The unit is sized for mismatch and the cascode for output compliance at 125 C. `embra size params/csdac8.toml` does both and writes the unit, the cascode and the mirror's branch device into the DAC's parameter set. This page gives the model behind it, the run that chose the committed sizes, and how its figures compare with the sign-off runs.

## Mismatch model

We follow the thesis, section III.4.5.2. Each unit source is its nominal current plus an error E_K from mismatch of the transconductance factor, the threshold and lambda (equations 3.12 to 3.16). Linearised about the nominal device, equation 3.13 gives

    dI/I = dB/B - (gm/I) dVth + dlambda Vds / (1 + lambda Vds)

where we read the thesis's 2/(Vgs - Vth) as gm/I from a nominal simulation, because the units work in weak and moderate inversion where the square law does not hold. Each sigma follows Pelgrom's law, sigma = A / sqrt(W L).

`embra fit-mismatch params/mismatch/nfet_01v8.toml` fits the three coefficients from a fixed-seed Monte Carlo of 300 nfet_01v8 pairs at each of three sizes, in ngspice with the kit's models at tt. Each pair is read at a weak-inversion bias near 1 uA and at a gate voltage of 1.2 V, each at two drain voltages, which separates the three terms. The file is generated and names its seeds and sizes in its first line.

| Size (W x L, um) | Seed | sigma(Vth) | Residual of A_vth |
| --- | --- | --- | --- |
| 2 x 2 | 1001 | 1.84 mV | +7.1 % |
| 6 x 3 | 1002 | 0.79 mV | -2.3 % |
| 10 x 6.4 | 1003 | 0.41 mV | -4.8 % |

The fit gives A_vth = 3.43 mV um. The kit's nfet_01v8 model draws mismatch on the threshold only, so the fitted A_beta (0.11 % um) is the threshold's own effect on mobility seen through the linearisation, and A_lambda comes out near zero. Adding A_beta in quadrature therefore counts the threshold twice, by about 2 % of the predicted sigma.

At a fourth size, 8 x 6 um at 1 uA and 0.2 V, the model predicts a unit sigma of 0.917 % and a direct run of 40 pairs (seed 2001) gives 0.933 %. `test_fit_agrees_with_a_direct_run_at_a_fourth_size` repeats this comparison in every CI run and holds it to 20 %.

## Unit

The plan asks for a unit sigma of about 1.2 %, which leaves room for gradients under the 0.5 LSB INL row. At the plan's aspect ratio of 4/3 and 1 uA, the least unit that meets 1.2 % is W = 6.13 um, L = 4.6 um, with a predicted sigma of 1.199 % and a gm/I of 18.55 /V at tt. The plan's first estimate, 8 x 6 um, would give 0.92 % at 70 % more area.

`embra.model` draws E_K for every segment from that sigma. Over 10,000 samples (seed 1) it predicts the following worst errors of the 256 codes, with independent units and no gradient.

| Figure | Mean | 99.9th percentile | Samples over 0.5 LSB |
| --- | --- | --- | --- |
| worst INL | 0.168 LSB | 0.373 LSB | none |
| worst DNL | 0.124 LSB | 0.261 LSB | none |

## Cascode and VBC

The specification's segment_compliance row binds hot (review finding R6), so `embra size` runs the unit cell bench, `benches/unit_cell_default.sp`, on the schematic of a 16-unit segment biased by the real mirror at ss_hot, ss_hot_high and ff_hot. Each cascode candidate is as wide as the unit, a unit of weight. For each one the mirror's branch device, 20 um long, is first widened or narrowed until the reference stack's sources sit at 0.2 V at tt. This is the run that chose the committed sizes.

| Cascode (um) | Branch (um) | Sources at tt | ss_hot | ss_hot_high | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 6.13 / 1 | 9.58 / 20 | 0.197 V | 0.0460 % | 0.0622 % | 0.0638 % |
| 6.13 / 2 | 8.98 / 20 | 0.198 V | 0.0464 % | 0.0594 % | 0.0603 % |
| 6.13 / 3 | 8.43 / 20 | 0.199 V | 0.0443 % | 0.0519 % | 0.0516 % |
| 6.13 / 4 | 7.96 / 20 | 0.200 V | 0.0473 % | 0.0513 % | 0.0500 % |
| 6.13 / 6 | 7.52 / 20 | 0.198 V | 0.0571 % | 0.0570 % | 0.0538 % |
| 6.13 / 8 | 7.17 / 20 | 0.196 V | 0.0734 % | 0.0697 % | 0.0643 % |

Past 3 um a longer cascode buys no compliance. A longer cascode of the same width runs at a higher overdrive and needs more drain voltage to stay saturated at 0.4 V out, so the shift settles near 0.05 % and then rises again. We take the shortest cascode whose worst hot shift lies within 5 % of the best candidate's, and we require the best to stay under three quarters of the 0.098 % row, which leaves room for the extracted wiring. The chosen cascode is 6.13 / 3 um a unit of weight, with an 8.43 / 20 um branch device.

| Segment weight | Cascode |
| --- | --- |
| 16 | 16 fingers of 6.13 / 3 um |
| 8 | 8 fingers |
| 4 | 4 fingers |
| 2 | 2 fingers |
| 1 | 1 finger |

## Comparison with the sign-off runs

`signoff sim signoff/primitives.toml unit_cell --schematic -D params=csdac8 -D build=build/csdac8` runs the same bench on the schematic with signoff's own model set-up, and `signoff run signoff/primitives.toml -D set=csdac8 -D params=csdac8 -D build=build/csdac8` runs it on the cells extracted with resistance. Each figure that both have agrees as follows.

| Figure | embra size, schematic | signoff, schematic | signoff, extracted |
| --- | --- | --- | --- |
| segment shift at ss_hot_high | 0.0519 % | 0.0519 % | 0.0547 % |
| segment shift at ff_hot | 0.0516 % | 0.0516 % | 0.0541 % |
| worst segment shift of the eight corners | | 0.0554 %, ff_cold | 0.0560 %, ff_cold |
| unit sigma against a segment of 8, tt, 40 samples | 1.272 % predicted (1.199 % times the square root of 9/8) | | 1.251 % |

The extracted shift is about 5 % higher than the schematic's at the hot corners. The worst corner is ff_cold, which the sizing does not run because the row binds hot in the plan's analysis. The signoff runs cover all eight corners.
