# CI budget

CI must end within 60 minutes on a 2-core machine, and today it does not. We measured `bash .ci/run` on a fresh clone of commit 77cd999, the first with the DAC signed off on its own extraction, with an empty HOME, held to two cores with `taskset -c 2,3`, so `nproc` read 2. Two single-core ngspice runs of a study shared the machine's other cores meanwhile. The whole run took 4,845 s, 80.8 min, and ended green. It is 20.8 min over the budget, and `signoff/pending` lists that as `embra:miss:ci_budget`.

## Steps

| Step | Time |
| --- | --- |
| install (the package and its test extra) | 6 s |
| `make test` | 4,839 s |

The Debian packages that CI installs when they are missing, make and patch, were already on the machine, so that step did not run.

## Inside `make test`

`make test` runs pytest, the logic row's Icarus check, the guard ring's own check on every standalone ring, the three sign-off runs of the primitives, the heads' and switch row's run, the source array's run and the DAC's run, and then the range runs. pytest printed its own time. The time of each sign-off run is the span between the first and the last file written in its folder under `build/signoff/`, and the builds, the three own extractions, the netlisting of the DAC's benches, the Icarus check and `embra check-ring` take what is left.

| Part | Time |
| --- | --- |
| pytest, 1,282 cases | 215 s |
| builds of every set, the own extractions of the array, the switch row and the DAC, the DAC's bench decks, the Icarus check and `embra check-ring` | about 310 s |
| `signoff/primitives.toml` on the default, rebuild and DAC sets | 337 s, 352 s and 237 s |
| `signoff/heads.toml`, the five heads and the switch row | 72 s |
| `signoff/csdac8_array.toml`, the source array on its own extraction | 42 s |
| `signoff/csdac8.toml`, the DAC on its own extraction | 2,275 s |
| the mirror's seven range runs | 4 to 9 s each |
| the logic row's three range runs | 14 to 21 s each |
| `signoff/primitives.toml` on the ring sets A and B | 255 s and 302 s |
| the three sets of the ring sweep | 34 to 36 s each |
| the source array's two range sets with their switch rows, bias strips and blocks, DRC, LVS and extraction | 37 s and 36 s |
| the four sets of the head sweep, DRC and LVS | 8 s, 43 s, 85 s and 15 s |
| the unit cell of `unit_cell_lu2`, DRC and LVS | 4 s |

The run at ba60517 took 3,329 s with the DAC on its schematic. The DAC's run went from 810 s to 2,275 s, pytest from 170 s to 215 s with 241 more cases, and the other parts together by about 10 s, though within them the rebuild set's primitives run was 120 s quicker and the builds with the DAC's own extraction about 80 s slower.

## The DAC's run

The DAC's run holds DRC, LVS and extraction of the whole block, the dc bench's short form, the mc bench's 40 samples at tt, the step, compliance and start-up benches at eight corners, and five fault entries, which repeat the dc bench's short form (narrow_msb) and the compliance bench (the four shorted-cascode entries) at eight corners each. Each fault copy is built with Magic and extracted as the design is, which took 58 to 63 s an entry. In the run above the spec check took 1,225 s and the faults 1,049 s. The time of a bench's run is the span from its deck to the last write of the simulator's log in its folder, so the figures below are about the CPU time on one core each.

| Bench | All corners or samples, extracted DAC | A corner, or a sample | On the schematic at ba60517 |
| --- | --- | --- | --- |
| dc | 372 s | 31 s at tt to 63 s at fs | 154 s |
| step | 777 s | 85 s at fs to 106 s at ff_cold | 572 s |
| mc | 856 s | 11 to 45 s | 317 s |
| compliance | 295 s | 24 s at tt to 44 s at fs | 113 s |
| startup | 77 s | 8 to 12 s | 61 s |

The release form, `make signoff-dac FORM=release`, sweeps all 256 codes, and it is not part of CI. We have not timed it on the extracted DAC.

The next step is a cheaper point of the extracted DAC. In `signoff`'s HSPICE mode every point of a sweep is a fresh operating point, and on the extracted DAC it needs the node set on VBN to land right (Benches of embra_csdac8, section dc). The five fault entries also build and extract the block five times for two patches. Until one of those comes down, nothing of the DAC's run is cut to fit.

## The source array's run

The source array's configuration, `signoff/csdac8_array.toml`, is the first run on an extracted netlist of the DAC's kind. We timed it at commit 5aa1d95, held to two cores with `taskset -c 0,1`, with other work on the machine's other cores, on the own extraction that CI uses. The whole extraction's column is a run of the same layout and bench just before that commit, with `extracted` taken out of the configuration, so that the bench ran on `signoff`'s whole extraction.

| Netlist | Devices | Resistors | Capacitors |
| --- | --- | --- | --- |
| `signoff`'s whole extraction | 342 | 118,096 | 919 |
| own extraction, `embra.extraction` | 342 | 3,192 | 885 |

| Step | Own extraction | Whole extraction |
| --- | --- | --- |
| `make dac array-extraction`, the DAC's build with Magic and the own extraction | 27 s | |
| `signoff run signoff/csdac8_array.toml -j 2` | 48 s | 315 s |
| of which DRC, LVS and extraction | 12 s, 7 s and 7 s | 13 s, 7 s and 29 s |
| of which the bench, 8 corners and 40 samples | 47 s | 313 s |
| one run of the bench at tt | 4 s | 10 s |
| the run in CI at abb3da9, two cores | 47 s | |
| one run of the bench at ss_cold | 2 s | 11 s |

A run of the bench is one operating point of the array and its bias. The time of a run is the span from its header to its raw file in its folder. The bench sets ngspice's KLU solver. With the default solver one run on the whole extraction took 98 s, so its 48 runs would have needed about 40 minutes of the two cores.

## The switch row's run

The switch row is the second part of the DAC simulated on its own extraction, which `make switch-row-extraction` writes in about 17 s. Its two benches run at the eight corners. In the CI run above, `switch_row.sp` took 53 s of one core over the eight corners and the drive bench 57 s, against 18 s for the five heads' own bench. On `signoff`'s whole extraction of the row, with 62,905 resistors, the same benches had taken 266 s and 300 s of one core in the clean-clone run of 9525761, which ran on two cores beside a second CI run on six and took 4,050 s in all. The own extraction is what brought that run's 67.5 min back under the budget.

## The cost of a dc point at the hot and cold corners

In the HSPICE mode that `signoff` sets, every point of a `dc` sweep is a fresh operating point, and at ss_hot, ss_cold, ff_hot and ff_cold Newton's first attempt at it runs out of iterations in the kit's standard cells of the logic row before gmin stepping takes over (Benches of embra_csdac8, section Simulator behaviour). Since commit 091a2b7 the dc, mc and compliance decks go straight to gmin stepping below 0 C and above 100 C.

We timed the dc deck of commit d1e27ef with its sweep cut to codes 120 to 135, as written and with `.option noopiter`, by the analysis time that ngspice's `rusage all` reports, which leaves out the 3 to 4 s of loading. Each run had one core, with other simulations on the machine's other cores. Each time is the mean of two runs, for one point, and the iterations are those of all 16 points.

| Corner | Before | `option noopiter` | Ratio | Newton iterations before and after |
| --- | --- | --- | --- | --- |
| tt | 0.18 s | 0.45 s | 2.45 | 594 and 2,291 |
| sf | 0.22 s | 0.32 s | 1.49 | 621 and 1,907 |
| fs | 0.20 s | 0.60 s | 3.02 | 618 and 3,073 |
| ss_hot_high | 0.21 s | 0.28 s | 1.38 | 627 and 1,440 |
| ss_hot | 0.76 s | 0.36 s | 0.47 | 3,067 and 1,602 |
| ss_cold | 0.82 s | 0.51 s | 0.62 | 4,327 and 2,711 |
| ff_hot | 0.79 s | 0.30 s | 0.37 | 3,115 and 1,499 |
| ff_cold | 0.87 s | 0.41 s | 0.47 | 3,643 and 1,940 |

The option pays only where the first attempt fails, so the decks set it by temperature. That takes in ss_hot_high, where it costs 0.07 s a point, because a deck cannot tell ss_hot_high from ff_hot, which share their supply and temperature. At ss_cold the time of a point came down to 0.62 of what it was. Three more runs there, each pair at once on two cores, gave 7.1 s against 13.8 s, 9.5 s against 15.4 s and 7.9 s against 13.2 s for the 16 points, 0.57 on the mean, and the iterations alone come to 0.63. So ss_cold misses the goal of half, and `signoff/pending` lists it as `embra:miss:dc_point_ss_cold`.

These attempts at ss_cold gave no more, each on codes 120 to 135.

| Attempt | Result at ss_cold |
| --- | --- |
| node sets of VBN and VBC at their operating point, 0.59 V and 0.83 V | every point still fell back on gmin stepping, 4,343 iterations |
| node sets of the logic row's CLKB and HI at the supply and LO at 0 V | 9 of 16 points fell back, 3,533 iterations, no faster |
| `option noopiter` with `gminfactor` 30, 100 or 1000 | 3,342, 1,525 and 4,892 iterations, while ff_cold took 3,158, 2,294 and 5,551 against 1,940 with the default, so no factor helps at every corner |
| `option noopiter` with `gminsteps=0`, source stepping alone | source stepping failed, and ngspice fell back on a transient operating point |
| `option itl1=1000`, timed before this work and not run again | the fallback gone at 15 of 16 points, but 20.8 s against 13.9 s |
| `option noopiter` without the outputs' node set | 2,695 iterations against 2,711, no change |

A deck with the logic row replaced by ideal drives converged without gmin stepping in 17 iterations a point, which leaves the kit's cells as the cause. A warm-started sweep would remove it, and that needs the HSPICE mode off, which is `signoff`'s setting, not the deck's.
