# Benches of embra_csdac8

The DAC's benches are xschem schematics with their ngspice control block in a `code_shown` instance. `generate.py` types them out from the pin places of the DAC's built symbol, and the schematics say so in their first line. `make benches` netlists them into `build/benches/`, where `signoff/csdac8.toml` takes them. The DAC's symbol is a primitive, so xschem writes its instance line alone and `signoff` supplies the block's netlist.

    make dac benches
    signoff run signoff/csdac8.toml -D build=build/csdac8

`signoff` runs the decks on our own extraction of the DAC, which `make dac-extraction` writes, and the configuration sets ngspice's KLU solver.

## dc

One 1.8 V source feeds both supply pins, each through a 0 V source, the ideal 16 uA IREF and the two 2 kOhm loads. CLK is held high, so every latch is transparent. The deck writes the code, the current into each output and the supply current to `dc.txt`.

Both 2 kOhm loads return to VDD, so the outputs sit between VDD less 0.51 V and VDD, above most of the 0.4 V to 1.2 V compliance range. The INL, DNL and settling figures of dc, mc and step hold for that termination, and were not measured with the outputs inside the range. The compliance bench forces the outputs into the range.

The bench has two forms, chosen by `form` in the configuration's `[vars]`. The short form, which CI runs, sweeps an index in one `dc` analysis, which a B-source maps onto 44 codes. They are the 21 weight codes of mc and 23 spot codes that no weight uses, 16k - 1 for k = 1 to 15 and 3, 5, 6, 9, 10, 12, 85 and 170. The release form, `-D form=release`, sweeps a code source from 0 to 255. In both, eight B-sources decode the code into D[7:0]. `make benches` netlists both, `dc_short.sch` and `dc_release.sch`, and the configuration takes `build/benches/dc_$form.spice`.

`python3 -m embra.benches.dc --form short|release` reads `dc.txt` and prints the figures. The release form takes INL and DNL from the 256 measured codes, with the end-point line, from IOUTP against the code and from IOUTN against 255 - code, and prints the worse of the two. The short form takes the 19 segment weights of each output from the weight codes, builds all 256 codes from them as mc does, and prints the worse INL and DNL of those. The full-scale error is the worse of IOUTP at code 255 and IOUTN at code 0 against 255 uA. The supply current is what the one source delivers at code 255, and its excess is that less IOUTP at code 255. `model_error_lsb` is the largest gap on either output between the measured currents and the behavioural model built from the weight codes, at the 23 spot codes in the short form and at all 256 codes in the release form.

The script prints nothing when I(255) is under 200 uA, because then the code never reached the switches, or when IOUTP + IOUTN strays more than 1 % at any code from its value at code 255, because then a segment's off side is lost. A missing, garbled or short current file stops it with an error, and so does a file of the other form.

## mc

The same circuit is swept over the 21 weight codes, those that give each segment by difference (0, 1, 2, 4, 8, 16, 32 and so on to 240, and 255). The script takes the 19 segment weights of each output from code differences, builds all 256 codes from them and prints the worse INL and DNL of the two outputs. The rows `inl_mc` and `dnl_mc` read the same 40 fixed-seed mismatch samples at tt.

## step

The step bench runs a 305 ns transient with the 2 kOhm loads of dc. D[7:0] and CLK come from ideal 50 ps edges through the kit's own standard cells, `sky130_fd_sc_hd__buf_2` on each bit and `sky130_fd_sc_hd__clkbuf_4` on CLK, so the DAC sees real edges and the drive it would get on a chip. CLK starts high with code 0, so the operating point loads code 0. Then every 60 ns CLK falls, D changes 5 ns later, and CLK rises 10 ns after that. D goes from 0 to 255, from 255 to 0, from 0 to 127 and from 127 to 128, so the last rising edge, at 200 ns, latches the major carry, a step of 1 LSB. Between a rising edge and the next change of D the outputs have 50 ns to settle. The run ends 105 ns after the last edge, because the script needs 100 ns after the buffered edge, twice the 50 ns settling row, and that edge comes a little later. The deck writes the time, CLK and D[0] at the DAC's pins, and both output currents to `step.txt`.

The transient uses Gear's method with steps of at most 0.1 ns, and a 0 V source whose corners put a breakpoint every 25 ps from 0.5 ns before the last edge to 10 ns after it, so the step stays that fine while the major carry's glitch and settling last. With the trapezoidal rule at 0.1 ns the outputs rang from one step to the next after each edge. Section Step deck gives the study that chose these.

`python3 -m embra.benches.step` finds the edges in the waveform, at half of the supply. `settle_ns` runs from the last rising CLK edge until the output stays within 0.5 LSB of its value at the end of the 100 ns window, and `glitch_lsb_ns` is the area by which the output lies outside that band over the window, in LSB ns. Both are the worse of IOUTP and IOUTN. The LSB is the full scale held while D changes from 255 to 0, less the code 0 held before it, over 255.

The script prints nothing unless the latches held while CLK was low. From each change of D until CLK next rises, both outputs must stay within 0.5 LSB of their value at the change. It also prints nothing when the full scale is under 200 uA, or when either output moved by less than 0.5 LSB in its own sense at the last edge, because then code 128 was never loaded. A DAC whose full-scale step has not settled within the 50 ns before the next change of D prints nothing either, so a slow DAC cannot pass unseen.

## compliance

CLK is held high, and both outputs are forced from one source, first to 0.4 V and then to 1.2 V, each through its 0 V source. At each voltage the 21 codes of mc are swept, and the deck writes `compliance_0v4.txt` and `compliance_1v2.txt`. `python3 -m embra.benches.compliance` takes the full scale and the 19 segment weights of each output at each voltage, the weights from code differences as in mc. `fs_shift_lsb` is the change of full scale in LSB of the 0.4 V run, and `segment_shift_pct` the largest change of one segment relative to its own current at 0.4 V. Both are taken on IOUTP against the code and on IOUTN against 255 minus the code, and the worse is printed. The script prints nothing when either file fails the steering guard of dc.

## startup

The supply ramps from 0 to its corner's value in 1 us, and IREF ramps with it from a B-source that, like the mirror that feeds it on a chip, cannot pull its pin above the supply. D[7:0] and CLK are tied to the supply, so the DAC holds code 255 once its latches have power. The transient runs 100 us with Gear's method and steps of at most 0.5 us, as the mirror's start-up bench does, and writes `startup.txt`. `python3 -m embra.benches.startup` prints `fs_time_us`, the time from the start of the ramp until IOUTP stays within 0.5 LSB of its final value, with the LSB taken as that final value over 255. It prints nothing when the final value is under 200 uA, or when IOUTP still leaves the band in the last 25 us, because then it has not settled.

## Faults

`signoff/csdac8.toml` plants three faults, each a patch under `tests/faults/` that the run applies to a copy of the project before it builds the DAC set again. `narrow_msb.patch` makes the 16 units of the segment that turns on at code 128 10 % narrower in the block's netlist, and must fail `dnl` on the short form of the dc bench. `shorted_cascode.patch` joins the drain and source of the cascode in the head of that same segment, and `shorted_cascode_all.patch` does the same in the head primitive, so that all 19 heads carry the short. Each short must fail both `segment_compliance` and `compliance`, so each stands in the configuration twice, once for each row. `tests/test_dac_faults.py` builds the DAC set from `params/csdac8.toml` without Magic on a clean copy of the library and on a patched copy, and compares every file that the two builds write, the netlists, Tcl scripts and symbols, line by line. Each line removed or added, with its line number, must be one that the patch is meant to change, and the numbers of lines removed and added must be those worked out by hand, so a change anywhere else fails.

## Simulator behaviour

`signoff` runs ngspice in its HSPICE mode (`ngbehavior=hsa` in the start-up file that it writes), and in that mode ngspice 45 solves every point of a `dc` sweep as a fresh operating point instead of starting from the last one. We saw it on the DAC at ss_cold. A sweep of 17 points that all hold code 127 fell back on gmin stepping at every point, and the same deck without the HSPICE mode did so at the first point alone. At tt a fresh point takes about 38 Newton iterations. At ss_hot, ss_cold, ff_hot and ff_cold Newton's first attempt runs out of its 100 iterations at nearly every point, and the point then falls back on gmin stepping.

The kit's standard cells of the logic row cause it. With the logic row replaced by ideal sources on the 38 switch drives for code 127, the same deck at ss_cold converged at every point without gmin stepping, 17 iterations a point over codes 120 to 135. Node sets of VBN and VBC at their values from an operating point (0.59 V and 0.83 V), and node sets of the logic row's CLKB, HI and LO nets, each left the fallback at every point at the four corners. So the dc, mc and compliance decks go straight to gmin stepping (`option noopiter`) when the temperature is below 0 C or above 100 C, that is at ss_hot, ss_hot_high, ss_cold, ff_hot and ff_cold. That skips the attempt that fails, and leaves the tolerances and the convergence test as they were. Over codes 120 to 135 the currents changed by at most 38 pA at ss_hot_high, 9 pA at ss_hot and 0.01 pA at ss_cold, ff_hot and ff_cold, against 1 uA of LSB. `doc/ci_budget.md` gives the time of a point at each corner with and without it, and the other attempts. The decks keep a node set of 1.5 V on the outputs, which keeps the tt sweep off gmin stepping.

The dc, mc and compliance decks start IREF, the array's VBN, at 0.6 V with a node set, and set `bypass=0`. In HSPICE mode every point of a sweep starts from nothing, and on the extracted DAC some points settled with VBN a fraction of a millivolt low. In our sign-off runs on the extracted DAC, with bypass on and no node set, mismatch sample 20 gave code 48 of the mc bench 1.37 uA short of its neighbours with VBN 0.3 mV low, an INL of 1.206 LSB. With the node set alone the compliance bench gave the 8-unit segment a shift of 0.144 % at tt on IOUTN, against 0.032 % to 0.042 % for every other segment. With bypass off alone, samples 5, 16, 17 and 30 of the mc bench had one point each up to 2.2 uA short, and INL up to 1.64 LSB. We reran those decks with ngspice and `signoff`'s own `.spiceinit`, with both the node set and bypass off, and they gave INL of 0.13 to 0.26 LSB and a shift of 0.042 %. On the schematic bypass had taken a run of the dc bench at tt from 73 to 83 s down to 49 to 58 s at 5190fc8 and moved I(255) by 0.2 pA.

## Results

These come from the DAC's sign-off run at 091a2b7, `make dac benches` and `signoff run signoff/csdac8.toml -D build=build/csdac8 -j 6` on a fresh clone, which is the run that `make test` makes with the dc bench in its short form. It ended in SIGNOFF OPEN after 382 s. Every binding row is met on the schematic at its corners, and the rows stay open because the layout is not drawn.

| Corner | INL | DNL | Full-scale error | Supply | Supply excess | Model error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.00064 LSB | 0.00070 LSB | 0.0165 % | 279.4 uA | 24.3 uA | 0.00011 LSB |
| ss_hot | 0.00062 LSB | 0.00071 LSB | 0.0089 % | 279.3 uA | 24.2 uA | 0.00013 LSB |
| ss_hot_high | 0.00051 LSB | 0.00058 LSB | 0.0225 % | 279.5 uA | 24.4 uA | 0.00010 LSB |
| ss_cold | 0.00087 LSB | 0.00097 LSB | 0.0001 % | 279.2 uA | 24.2 uA | 0.00018 LSB |
| ff_hot | 0.00050 LSB | 0.00057 LSB | 0.0267 % | 279.6 uA | 24.5 uA | 0.00011 LSB |
| ff_cold | 0.00075 LSB | 0.00082 LSB | 0.0316 % | 279.6 uA | 24.5 uA | 0.00016 LSB |
| sf | 0.00064 LSB | 0.00070 LSB | 0.0205 % | 279.4 uA | 24.3 uA | 0.00011 LSB |
| fs | 0.00064 LSB | 0.00070 LSB | 0.0126 % | 279.4 uA | 24.4 uA | 0.00011 LSB |

The supply excess is the bias's 16 + 4 + 4 = 24 uA and the logic row's leakage. Over the 40 mismatch samples the largest INL was 0.284 LSB (sample 36) and the largest DNL 0.198 LSB (sample 1). The samples' INL averaged 0.171 LSB with a sigma of 0.040 LSB, and their DNL 0.123 LSB with 0.031 LSB. The behavioural model's prediction for the signed-off unit sigma of 1.25 %, `embra.model.predict_mismatch(0.0125, samples=4000, seed=1)`, gives 0.175 LSB and 0.051 LSB for INL and 0.129 LSB and 0.036 LSB for DNL, which is the second simulation that the mismatch figures are compared with.

The fault `tests/faults/narrow_msb.patch` makes the 16 units of the segment that turns on at code 128 10 % narrower in the block's netlist. In the same run the short form's DNL with it was 1.61 LSB (ff_hot) to 1.95 LSB (ss_cold) over the eight corners, against the 0.5 LSB row, so the fault is caught. By hand, a weak-inversion segment 10 % narrower carries 14.4 uA, and the step at code 128 is then 14.4 - 15 = -0.6 uA, a DNL of -1.6 LSB. The cold corners read higher because the narrower units also shift in threshold.

### Short and release forms

We ran both forms of the dc bench at tt and in the first two mismatch samples with `signoff sim tests/cases/signoff/dc_forms.toml dc --schematic --corner tt --samples 2 -D form=short` and the same with `-D form=release`, at 091a2b7. That configuration is the dc bench of `signoff/csdac8.toml` with two rows that read its INL and DNL in mismatch samples, since `signoff sim` takes at least two. The short form builds INL and DNL from the weights, and the release form reads them from the 256 codes.

| Run | INL, short | INL, release | DNL, short | DNL, release | Largest gap |
| --- | --- | --- | --- | --- | --- |
| tt | 0.000637 LSB | 0.000640 LSB | 0.000701 LSB | 0.000589 LSB | 0.00011 LSB |
| sample 1 | 0.17913 LSB | 0.17914 LSB | 0.19821 LSB | 0.19820 LSB | 0.00001 LSB |
| sample 2 | 0.15578 LSB | 0.15583 LSB | 0.10006 LSB | 0.09998 LSB | 0.00008 LSB |

The two forms agree to well within the 0.01 LSB that the short form must hold. In sample 1 they also agree with the mc bench's DNL of the same sample, 0.198 LSB.

We also ran the release form at all eight corners with the decks and scripts of 091a2b7, `signoff run signoff/csdac8.toml -D build=build/csdac8 -D form=release --release -j 6`. It ended in SIGNOFF FAIL, as a release run must while rows are open, after 1,074 s, and all five faults were caught in it on the release form too. Its INL and DNL differ from the short form's in the table of Results by at most 0.000014 LSB and 0.00017 LSB at any corner, its full-scale error, supply and excess are the same to the printed digits, and its model error, now over all 256 codes, is at most 0.00019 LSB at ss_cold.

### Step, compliance and start-up

The same sign-off run gave these.

| Corner | Settling | Glitch area | Full-scale shift | Segment shift | Start-up |
| --- | --- | --- | --- | --- | --- |
| tt | 0.872 ns | 4.208 LSB ns | 0.093 LSB | 0.042 % | 5.26 us |
| ss_hot | 1.250 ns | 4.418 LSB ns | 0.112 LSB | 0.044 % | 5.28 us |
| ss_hot_high | 0.993 ns | 4.119 LSB ns | 0.132 LSB | 0.052 % | 5.29 us |
| ss_cold | 1.180 ns | 6.039 LSB ns | 0.076 LSB | 0.038 % | 5.07 us |
| ff_hot | 0.800 ns | 4.318 LSB ns | 0.131 LSB | 0.052 % | 4.43 us |
| ff_cold | 0.703 ns | 3.938 LSB ns | 0.142 LSB | 0.063 % | 4.88 us |
| sf | 0.868 ns | 5.164 LSB ns | 0.098 LSB | 0.044 % | 5.21 us |
| fs | 0.884 ns | 3.873 LSB ns | 0.088 LSB | 0.040 % | 5.27 us |

Every corner printed its step figures, so both outputs held each old code within 0.5 LSB while D changed with CLK low. The settling, compliance, segment compliance and start-up rows are met at all eight corners on the schematic. The stretch row `glitch` is missed at every corner, worst at ss_cold, and is listed as `embra:miss:glitch_area`. The glitch is the major carry's and larger on IOUTP. Reading each output of the run's `step.txt` apart with the script's own functions gives 4.21 LSB ns on IOUTP against 3.56 on IOUTN at tt, and 6.04 against 3.04 at ss_cold, with IOUTP peaking 67 LSB and 48 LSB away from its final value. The switch drive's crossing point has not been tuned yet.

`signoff sim signoff/csdac8.toml step --corner tt --schematic` at the same commit gives 0.844 ns and 4.170 LSB ns at tt instead. `signoff sim --schematic` takes the bench's own kit cells, the clkbuf_4 on CLK and the buf_2 on each bit, from the kit's schematic netlists, while the sign-off run takes them as Magic extracts them from the kit's layout, with their diffusion areas and wiring capacitance, so the edges that reach the DAC's pins differ. The figures of the rows are the sign-off run's. The script's settling and glitch are compared with hand values on stand-in waveforms, in section Checks of the measurements.

In the same run one shorted head shifted its own segment by 1.85 % (ss_hot) to 4.63 % (ff_cold) and full scale by 0.40 LSB to 0.89 LSB, and all heads shorted shifted the worst segment by 2.42 % to 5.39 % and full scale by 4.7 LSB to 11.9 LSB. Both faults are past both rows at every corner, and all five fault entries were caught.

### Step deck

The step deck ran 720 ns with the trapezoidal rule and steps of at most 0.1 ns until 091a2b7. We cut each phase to what the DAC needs and then looked at the step. Each row is `signoff sim signoff/csdac8.toml step --corner tt --schematic` with the deck that `generate.py` writes, with `STEP_MAX_STEP_NS`, the method and the breakpoints as given, one core for each run and other runs on the other cores.

| Deck | Method | Step | Settling | Glitch area | Time |
| --- | --- | --- | --- | --- | --- |
| 720 ns, as at d1e27ef | trapezoidal | at most 0.1 ns | 1.167 ns | 6.123 LSB ns | 113 s |
| 305 ns | trapezoidal | at most 0.5 ns | 31.77 ns | 17.32 LSB ns | 21 s |
| 305 ns | trapezoidal | at most 0.25 ns | 8.807 ns | 10.90 LSB ns | 31 s |
| 305 ns | trapezoidal | at most 0.1 ns | 1.167 ns | 6.124 LSB ns | 61 s |
| 305 ns | trapezoidal | at most 0.05 ns | 0.896 ns | 3.781 LSB ns | 244 s |
| 305 ns | trapezoidal | at most 0.025 ns | 0.834 ns | 3.983 LSB ns | 203 s |
| 305 ns | trapezoidal | at most 0.0125 ns | 0.840 ns | 4.146 LSB ns | 439 s |
| 305 ns | Gear | at most 0.1 ns | 0.838 ns | 4.919 LSB ns | not kept |
| 305 ns | Gear | at most 0.05 ns | 0.838 ns | 4.180 LSB ns | 110 s |
| 305 ns | Gear | at most 0.025 ns | 0.840 ns | 3.831 LSB ns | 188 s |
| 305 ns | Gear | at most 0.0125 ns | 0.844 ns | 4.058 LSB ns | 342 s |
| 305 ns | Gear | at most 0.1 ns, breakpoints every 100 ps at the last edge | 0.879 ns | 3.871 LSB ns | 48 s |
| 305 ns | Gear | at most 0.1 ns, breakpoints every 50 ps at the last edge | 0.877 ns | 3.803 LSB ns | 57 s |
| 305 ns, as at 091a2b7 | Gear | at most 0.1 ns, breakpoints every 25 ps at the last edge | 0.844 ns | 4.170 LSB ns | 70 s |

The shorter deck with the old step gives the old figures to 0.001 ns and 0.02 %, so cutting the phases lost nothing. The old step itself was the fault. With the trapezoidal rule at 0.1 ns the outputs swing by up to 0.4 LSB from one step to the next for nanoseconds after the edge, which no circuit does, and that ringing made the old glitch area half as large again. At the finest steps both methods give a settling of 0.840 ns to 0.844 ns and a glitch area of 4.06 to 4.15 LSB ns. The deck of 091a2b7 gives 0.844 ns and 4.170 LSB ns, within 0.004 ns and 3 % of those, in 70 s against the old deck's 113 s. Its settling is 0.32 ns and its glitch area 32 % below the old deck's, so the old figures do not meet the comparison of 0.1 ns and 5 %, and they should not have stood. The glitch figures of earlier runs in these documents, 4.89 to 7.56 LSB ns, came from the ringing deck.

## Checks of the measurements

`tests/test_dac_benches.py` netlists every bench schematic with xschem against the DAC set's symbol and runs it on `tests/cases/benches/csdac8_standin.sp`, whose segment currents are set by hand, then runs the post script on what the deck wrote. Where a row names both forms, the short and the release form of dc each give the hand value.

| Bench | Stand-in | Figures worked out by hand |
| --- | --- | --- |
| dc, both forms | segment 8, which turns on at code 128, 2 % low | INL 0.1596 LSB at code 127, DNL 0.3191 LSB at code 128, full-scale error 0.1255 %, supply 279.18 uA, excess 24.5 uA, model error 0 |
| dc, both forms | one segment 1 % high and another 2 % low, in either order | DNL 0.3196 LSB |
| dc, release | IOUTP 0.4 uA high at code 77, IOUTN short 1 % of segment 5 | DNL 0.4 LSB, from IOUTP |
| dc, short | IOUTP 0.4 uA high at code 1, a weight code, IOUTN short 1 % of segment 5 | DNL 1 - 0.6 x 255 / 255.4 = 0.4009 LSB, from IOUTP |
| dc, both forms | IOUTP 0.3 uA high at spot code 85, IOUTN short 2 % of segment 5 | DNL 0.3191 LSB, from IOUTN |
| dc, release | IOUTP 0.1 uA high at code 77, which no weight code sees | model error 0.1 LSB |
| dc, short | the same, where code 77 is no spot code either | model error 0 |
| dc, both forms | IOUTP 0.051 uA high at spot code 85 | model error 0.051 LSB, printed as it is against the 0.05 LSB row |
| dc, both forms | segment 1 5 % high | full-scale error 0.3137 % |
| mc | segment 8 2 % low | the dc bench's INL and DNL |
| mc | IOUTN short 2 % of segment 5 | DNL 0.3191 LSB, from IOUTN |
| mc | IOUTN short 15.5 % of segment 9, 0.973 % of full scale | DNL 2.4945 LSB, from IOUTN |
| mc | every thermometer segment 22.5 % low, I(255) of 201 uA | DNL 4.2985 LSB |
| step | output lag of 2 ns on `csdac8_transient_standin.sp` | settling 2 ln 2 = 1.386 ns, glitch 2 (1 - ln 2) / 2 = 0.307 LSB ns |
| step | the same with the response 5 ns late | settling 6.386 ns, glitch 2.807 LSB ns |
| compliance | one segment 0.2 % higher at 1.2 V, on IOUTP or on IOUTN | 0.2 % and 0.032 LSB |
| compliance | segments at 0.2 % and 0.1 % in either order | 0.2 % |
| startup | full scale with a 5 us time constant | 5 ln 510 = 31.17 us |

The step bench's tests replace the kit's buffers with behavioural ones from `standard_cells_standin.sp`, so that ngspice runs them without the kit's models. The step script prints nothing when the stand-in follows D while CLK is low, and the start-up script nothing when full scale still moves in the last 25 us. `tests/test_transient.py` checks each guard of both scripts just either side of its limit on written waveforms. Both forms of dc print nothing when one segment's IOUTN side is tied off, when the latch gates are held low, when a segment's off side is short by 1.004 % of full scale (but do at 0.973 %), and when I(255) is 199.8 uA (but do at 201 uA), and so does mc. Where the scripts print nothing past a limit, the tests also check the reason that they give. A missing file, a garbled number, a lost code (code 99 of the release form, spot code 85 of the short form), a file of the other form and a file with other columns each stop the dc script with an error, and an mc file with a code outside the 21 stops the mc script. `tests/test_bench_scripts.py` checks the scripts' shared runner: a missing file, a wrong count of arguments, an unknown form and a run without `SIGNOFF_DIR` each exit with an error and one message, and a run that prints no figure says why and exits 0. The tests also check that the committed schematics are what `generate.py` writes and that each deck instantiates the DAC once with the ports of the plan.
