# Benches of the primitives

Each deck here is a plain ngspice deck that `signoff` runs on the extracted cells, with resistance and capacitance extracted, at the eight corners of the DAC's specification as `signoff/primitives.toml` repeats them. The rows that judge them are in the same file. A deck that sets IREF from the unit count has one file for each parameter set: the `_default` deck holds the bench, and the `_rebuild` and `_csdac8` decks include it and set the unit count again. ngspice takes the last value of a parameter.

## Bias mirror

`mirror_default.sp` feeds IREF of 1 uA a unit into the mirror's VBN and hangs one segment, a unit cell of the same unit count, on VBN and VBC with its output at 0.8 V. It prints how far the segment's current lies from IREF (`copy_pct`), the current that the mirror draws from VDD with IREF left out (`bias_ua`), and the drain voltage of the reference stack's unit sources in thermal voltages at the run's temperature (`source_ut`). VBN and VBC are printed too.

`mirror_startup_default.sp` ramps the supply and IREF from zero in 1 us and runs 100 us. The mirror carries the segment whose current is timed and fifteen more unit cells as the gate load of a whole array. IREF cannot pull VBN above the supply, as the mirror that feeds it on a chip could not. The figure `startup_us` is the latest of three times, each the first step after the last one outside 0.5 % of the final value: VBN, VBC and the segment's current. Steps are at most 0.5 us, so a figure reads late by up to 0.5 us and never early. Nothing is printed unless the segment ends within 5 % of IREF. The deck integrates with Gear's method, because the trapezoidal rule left a charge error at the switch's source that decayed over tens of microseconds at ss_cold while every node voltage had settled.

## Unit cell

The deck biases two unit cells from the mirror, with IREF of 1 uA a unit. One steers its current to IOUTP and the other to IOUTN, and both outputs are swept from 0.4 V to 1.2 V. The figures are the worse on-side shift of the two, relative to the on current at 0.4 V, and the largest off-side current of either. The deck prints nothing unless each cell's two sides add up to IREF within 5 % at both voltages, so a side that is broken or steered the wrong way leaves the rows without a figure, and they fail.

## Switch heads

`head.sp` runs the DAC set's five heads side by side. Each head's NS draws its weight x 1 uA from an ideal sink, which stands in for the unit source array, and VBC comes from the DAC set's mirror with 16 uA of IREF, so that the heads see the bias they get in the DAC at each corner. SWP is at the supply and SWN at 0, so the current goes to IOUTP, and both outputs are swept together from 0.4 V to 1.2 V. With an ideal sink a head carries exactly its sink's current, so a change of the IOUTP current can only be current that leaks to the off side. The figures are `shift_pct`, the largest change of a head's IOUTP current between 0.4 V and 1.2 V relative to its weight, `off_pa`, the largest IOUTN current, and `ns_headroom_v`, the lowest NS at 0.4 V. NS is the unit sources' drain, which the cascode holds near VBC less its gate-source voltage. The deck prints each head's figures and VBC too, and it prints nothing unless every head's IOUTP carries its sink within 5 % at both voltages.

The rows take the limits of the unit cell: the specification's segment_compliance row of 0.098 % for the shift, and the unit cell's off_current row of 980 pA for the off side. NS must stay at least 0.15 V up, because under that, 4.4 kT/q at 125 C, a weak-inversion unit source runs more than 1 % below its saturated current.

## Switch row

`switch_row.sp` runs the DAC's 19 heads as they are drawn together in `csdac8_switch_row`, each segment's NS on an ideal sink of its weight and VBC from the mirror, as in `head.sp`. The row has one IOUTP and one IOUTN bus, so a segment's own current can't be read on its own output. The deck steers each segment alone to IOUTP and the other 18 to IOUTN, and sweeps both buses from 0.4 V to 1.2 V. The change of the IOUTP current then holds the steered segment's own leakage and that of the 18 off switches on the IOUTP side, as the DAC sees them. A last sweep steers all 19 to IOUTP, the DAC's full scale, and reads the current into IOUTN and each NS at 0.4 V. The figures are `shift_pct`, the largest change of IOUTP relative to the steered segment's weight, `off_pa`, the largest IOUTN current at full scale, which the row holds to the one head's 980 pA, and `ns_headroom_v`, the lowest NS. The deck prints each segment's shift and NS too, and it prints nothing unless all 20 sweeps finished and every steered current is within 5 % of its sinks. The deck uses KLU and sets each NS near its answer. On `signoff`'s extraction of the row, with about 63,000 resistors, every sweep fell back on gmin stepping without the node set, and a corner took 311 s in place of 31 s. The configuration now simulates our own extraction of the row, with 5,366 resistors (embra_csdac8, section Switch row sign-off).

`python3 -m embra.benches.drive` is a command that writes its own deck on the extracted row at full scale, with both buses at 0.4 V, where the on switches load their drives most. It puts a small-signal source of 1 MHz on each of the 38 drives in turn and prints each one's capacitance, |Im I| / (2 pi f), as `swp_ff_S` and `swn_ff_S`. At full scale every SWP gate is on and every SWN gate off, and the two states load a drive differently, so `drive_spread_pct` is the larger of the two sides' spreads, each the difference between its most and least loaded drive over its mean. signoff hands a command the row alone, so the mirror's schematic from the DAC's build biases VBC.

## Common-centroid array

Segment 1 (8 units) takes 8 uA, and an ideal loop drives the common gate G so that its drain sits at 0.25 V. The other segments are held at the same drain voltage. The figures are the largest error of segments 2 to 4 against their unit counts, and the error of the 1-unit segment, whose sigma over 40 mismatch samples is the unit mismatch row. Nothing is printed unless segment 1 carries 8 uA within 1 % at its working drain voltage. The drain's own guard of 10 mV trips first, at about 0.26 nA through the loop's 1 GOhm shunt, so the 1 % check never decides alone, and just inside the drain guard the gate sits at its rail and the bench prints figures that fail `segment_ratio`. `signoff/pending` lists this as `embra:miss:cc_array_guard`. A `.nodeset` starts the operating point near the answer, because without it the extracted rebuild array falls back on gmin stepping. At commit 5190fc8, after `make rebuild`, we ran `signoff sim signoff/primitives.toml cc_array --corner tt --samples 0 -D set=rebuild -D params=rebuild -D build=build/rebuild` on one core with the deck as it is and with a copy of it without the `.nodeset`. In two runs of each, the whole command took 9 to 11 s with the `.nodeset` and 27 to 30 s without it. Of that, the operating point took about 2.5 s and 18 s, and the extraction the rest.

## Logic row

`logic_row.sp` loads each of the row's 38 switch drives with the gate of a switch of the default and DAC sets (2 um by 0.3 um) and runs it in four parts.

1. In static mode CLK is held high, and an operating point at each of the codes 0, 127, 128 and 255 gives `static_error_v`, the largest distance of any drive from the rail that its segment asks for.
2. The code steps from 0 to 255 and back while CLK is low, and the next rising edge of CLK turns every drive over. `skew_ps` is the spread of the 19 drives of one side crossing mid-supply after the edge, the worse of both sides and both directions. `clock_to_output_ps` is the latest crossing after the edge.
3. With CLK held high the code steps again, and the slowest drive's delay from the code pins, less the fastest drive's delay from a clock edge, is `setup_ps`. A code that leads CLK by this much reaches every drive with the edge.
4. CLK falls with a code latched, and the code steps a delay later. `hold_ps` is the least delay at which no drive moves by a tenth of the supply, found by halving a window from -0.25 ns to 1.25 ns seven times, to 12 ps.

Each transient uses ngspice's own step control. The bench runs at tt, at ss_cold and at ff_cold. On the schematic of the default set we ran it at commit 5190fc8 with `signoff sim signoff/primitives.toml logic_row --schematic --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`, after `make all`. The row was slowest at ss_cold, where `clock_to_output_ps`, the time from CLK to the last drive, was 675 ps, and fastest at ff_cold with 288 ps. The other three corners lie between these on supply and temperature.

The row is extracted with capacitance alone, so the skew leaves out the resistance of the clock track. We made this estimate when the row was drawn in one row, where that track was 153 um of metal 3, 0.33 um wide, which is 26 ohms at the kit's high sheet resistance of 56 mohm per square. In two half rows each half's CLKB track is about half as long, and the two are joined on metal 4, so the estimate below still bounds it. It carries 53 fF of wiring in the extracted row and the GATE pins of 19 latches, 33 fF more at 1.76 fF each in the kit's Liberty at tt. Driven from one end it delays the far end by about RC/2, or 1 ps, against the row's 60 ps.

## Results

These are the worst values over the eight corners (the start-up over tt, ss_cold and ff_hot, and the logic row over tt, ss_cold and ff_cold), and the mismatch sigma at tt, from `signoff run signoff/primitives.toml` on each parameter set, in the clean-clone CI run of commit 77cd999 on two cores. All three runs end in SIGNOFF OPEN only because of the guard ring's LVS row, which `signoff/pending` explains.

| Row | Limit | Default set | Rebuild set | DAC set | Worst corner, DAC set |
| --- | --- | --- | --- | --- | --- |
| segment_compliance | at most 0.098 % | 0.044 % | 0.063 % | 0.056 % | ff_cold |
| off_current | at most 980 pA | 24.9 pA | 14.1 pA | 24.9 pA | ss_hot |
| segment_ratio | at most 0.098 % | 0.0053 % | 0.0043 % | 0.0045 % | ff_cold |
| unit_mismatch | sigma at most 2 % | 0.90 % | 1.14 % | 1.25 % | tt |
| bias_copy | at most 0.5 % | 0.35 % | 0.084 % | 0.36 % | ff_cold |
| bias_current | at most 12 uA | 8.47 uA | 4.25 uA | 8.48 uA | ff_cold |
| source_headroom | at least 7 kT/q | 7.42 | 8.50 | 7.15 | ss_hot |
| bias_startup | at most 25 us | 7.1 us | 5.5 us | 5.3 us | ff_hot |
| logic_static | at most 0.18 V | 9 nV | 9 nV | 9 nV | ss_cold |
| drive_skew | at most 60 ps | 13.9 ps | 12.5 ps | 13.9 ps | ss_cold |
| code_setup | at most 1000 ps | 591 ps | 590 ps | 591 ps | ss_cold |
| code_hold | at most 1000 ps | 465 ps | 477 ps | 465 ps | ss_cold |

The default and DAC sets draw the same logic row, so its figures agree. The logic row's timing on the DAC set, from the same run, is this.

| Corner | CLK to the last drive | Setup | Hold | Skew |
| --- | --- | --- | --- | --- |
| tt | 726 ps | 344 ps | 277 ps | 7.8 ps |
| ss_cold | 1294 ps | 591 ps | 465 ps | 13.9 ps |
| ff_cold | 535 ps | 247 ps | 207 ps | 6.5 ps |

Drawn in one row the logic row's drives skewed by 0.92 ps at most. In two half rows the lower half's drives cross the upper half on metal 4 and the upper channel's tracks, and the skew rose to 13.9 ps at ss_cold, under the row's 60 ps. Segment 9, whose lines run where the upper half has no cells, is the fastest, and the middle of each half the slowest.

The extracted row is slower than its schematic, which took 407 ps from CLK to the last drive at tt in that schematic run at 5190fc8, because the extraction adds the wiring inside the kit's cells and the drives' stubs. The skew stays near the 1 ps that the bench's step control can resolve, because the 19 columns are drawn alike.

The mirror bench also prints the bias voltages. On the DAC set, from the same run, they are these.

| Corner | VBN | VBC | Reference sources |
| --- | --- | --- | --- |
| tt | 0.600 V | 0.830 V | 0.199 V |
| ss_hot | 0.559 V | 0.841 V | 0.245 V |
| ss_hot_high | 0.559 V | 0.846 V | 0.249 V |
| ss_cold | 0.659 V | 0.847 V | 0.162 V |
| ff_hot | 0.528 V | 0.813 V | 0.249 V |
| ff_cold | 0.628 V | 0.820 V | 0.166 V |
| sf | 0.573 V | 0.802 V | 0.198 V |
| fs | 0.628 V | 0.858 V | 0.199 V |

The sources rise with temperature by about 0.5 mV/K, which keeps them between 7 and 8.3 thermal voltages, while the voltage a weak-inversion source needs to saturate grows with kT/q.

The DAC set's sources sit closest to the edge of saturation at ss_hot, 7.15 thermal voltages against the row's 7. That is the price of the shorter unit that the sizing chose (`doc/sizing.md`).

The bias_copy row is where extraction costs most. On the DAC set at ff_cold the schematic gives 0.013 % (`signoff sim signoff/primitives.toml mirror --schematic --corner ff_cold -D params=csdac8`), and the extracted mirror gives 0.364 %. The wire is the mirror's VSS. We found it by shorting the extracted resistors of one net at a time in a copy of the run's netlist and rerunning the deck at ff_cold. Shorting every resistor of the mirror's VSS took the copy from +0.364 % to -0.204 %, VBN's took it to +0.275 %, and the other nets moved it by 0.01 % or less, while the segment's own wiring takes about 0.32 % back. Inside VSS it is the ring's bottom side, metal 1 0.5 um wide, with the reference rows' tap strip. The reference rows' current runs along their strip to the ring's sides and then along the bottom side to the one VSS patch in its middle, about 16 ohm a half, and shorting both takes the copy to -0.016 %. By hand, half of the mirror's 24.5 uA in 15.9 ohm lifts the ring's corners by 0.19 mV, and at 2.2 % per mV of the reference's source and body together that is about 0.43 %. The ring sets of an earlier run agree, since the bottom side's resistance goes as one over the ring's width (0.36 % in the default 0.5 um ring, 0.28 % in set A's 0.6 um ring and 0.24 % in set B's 1.0 um ring). Magic's extraction also joins the ring's sides and strips through links of 2 to 63 ohm between places 8 to 22 um apart that no drawn shape makes, and about half of the VSS current flows through them. Taken out of the netlist, they leave the copy at about 0.71 %, over the row's 0.5 %. A second VSS port, or ports at the ring's corners, is the mend, and `signoff/pending` keeps `embra:miss:mirror_copy_wiring` until it is drawn. In the DAC the reference units sit in the source array, and the extracted DAC's full scale is 0.027 % off at ff_cold.

The range sets under `tests/cases/params/` push the mirror to the ends of its parameters. `tests/cases/signoff/mirror_range.toml` signs each of them off with a bench of its own, `tests/cases/benches/mirror_range.sp`, which shows that VBN stays at least 0.2 V under the supply with 1 uA of IREF, so that the loop through VBC has closed. It runs at tt only. The set with every length at 20 um on the least widths does not bias at ss_hot, which `signoff/pending` lists.

The heads' figures come from `signoff run signoff/heads.toml -D build=build/csdac8`, on the extracted heads and mirror, which ends in SIGNOFF PASS. The five heads hold NS within 1.6 mV of each other at every corner.

| Corner | VBC | Lowest NS | Largest shift | Largest off current |
| --- | --- | --- | --- | --- |
| tt | 0.830 V | 0.197 V | 0.00026 % | 1.2 pA |
| ss_hot | 0.841 V | 0.242 V | 0.00023 % | 24.9 pA |
| ss_hot_high | 0.846 V | 0.247 V | 0.00031 % | 24.9 pA |
| ss_cold | 0.847 V | 0.161 V | 0.00019 % | 1.2 pA |
| ff_hot | 0.813 V | 0.247 V | 0.00032 % | 24.9 pA |
| ff_cold | 0.820 V | 0.165 V | 0.00031 % | 1.2 pA |
| sf | 0.802 V | 0.197 V | 0.00027 % | 1.2 pA |
| fs | 0.858 V | 0.198 V | 0.00025 % | 1.2 pA |

NS is closest to its row at ss_cold, 11 mV above it, where the mirror's VBC is 17 mV above its tt value. A VBC held at the tt value would leave NS under the row there, so the bench takes VBC from the mirror rather than from a fixed source.

The largest shift is always the 1 uA head's, since the off side's leakage is the same in every head and weighs most on the smallest.

The switch row's figures, from the same run, are in embra_csdac8, section Switch row sign-off.

## Checks of the measurements

`tests/test_benches.py` runs each deck with stand-ins from `tests/cases/benches/`, whose currents and voltages are set by hand, and compares the printed figures with values worked out by hand. `tests/test_switch_row_bench.py` does the same for the switch row's deck with the stand-ins in `tests/cases/switch_row/`, and `tests/test_drive_bench.py` runs the drive bench on a hand-written row of capacitors in `tests/cases/drive/`.

| Deck | Case | Hand value |
| --- | --- | --- |
| unit cell | a side whose current rises 0.13 % a volt, on either side | a shift of 0.104 % |
| unit cell | a 2 nA leak on either side | 2000 pA |
| array | three unequal segment errors in any order | the largest, with the unit error's sign kept |
| mirror | a segment 85 nA high or low against 16 uA | 0.53 % |
| mirror | sources at 0.18 V and 0.2 V at 27 C | 6.96 and 7.73 thermal voltages |
| start-up | VBC or VBN rising with a 2 us time constant after 2 us, either one the slower | 2 us plus ln(200) time constants, and the slower of the two |
| start-up | the same 2.5 us rise delayed by 11.2 us and by 12 us | 24.45 us and 25.25 us, counted from the ramp |
| start-up | a 15 us time constant still short at 100 us | timed against the value at the end |
| range | VBN at 0.6 V, 1.61 V and 2 V | 1.2 V, 0.19 V and -0.2 V of headroom |
| logic row | one thermometer segment decoded the wrong way, or a binary drive 0.19 V off its rail | 1.8 V and 0.19 V |
| logic row | two drives of one side 89 ps and 150 ps late, in either order, on either side | a skew of 61 ps |
| logic row | the code 1.05 ns late at the latches, the clock 10 ps | a setup of 1.04 ns |
| logic row | the latches closing 1.05 ns after CLK falls, the code 10 ps late | a hold of 1.04 ns |
| heads | the 16 uA and the 1 uA head's IOUTP currents rising 0.12 % and 0.13 % a volt, in either order | a shift of 0.104 % |
| heads | leaks of 30 pA and 990 pA on two heads, in either order | 990 pA |
| heads | NS at 0.149 V and 0.21 V on two heads, in either order | 0.149 V |
| heads | VBC held at 0.847 V by the mirror's stand-in | a VBC of 0.847 V |
| switch row | segments 3 and 18 rising 0.12 % and 0.13 % a volt, in either order | a shift of 0.104 % |
| switch row | leaks of 500 pA and 481 pA into IOUTN from two heads, in either order | 981 pA |
| switch row | NS at 0.149 V and 0.21 V on two segments, in either order | 0.149 V |
| switch row | a leak into IOUTP from an off head, the same at both voltages | no shift |
| drive | capacitors of 10 fF and 12 fF on SWP0 and SWN18 among 36 of 11 fF, in either order | 10 fF, 12 fF and a spread of 9.135 % |
| drive | one side spanning 10 to 11 fF and the other 11 to 14 fF, either way round | the second side's spread |

The unit cell, heads, array and start-up decks print nothing when a stand-in misses its reference current, and the tests check that too. The logic row's stand-in has ideal latches and decoder with set delays, and a drive that never switches leaves the skew's measure failed, which voids the run in `signoff`.

The off-side current at tt and ff_cold is set by the simulator rather than the device. ngspice puts its gmin of 1 pS across each junction, so at 1.2 V a switch of one finger reads 1.2 pA and one of two fingers 2.4 pA. The 25 pA at ss_hot is the switch's own leakage at 125 C.
