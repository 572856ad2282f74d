# Benches of embra_csdac8

The DAC's benches are xschem schematics with their ngspice control block in a `code_shown` instance. `generate.py` types them out from the pin places of the DAC's built symbol, and the schematics say so in their first line. `make benches` netlists them into `build/benches/`, where `signoff/csdac8.toml` takes them. The DAC's symbol is a primitive, so xschem writes its instance line alone and `signoff` supplies the block's netlist.

    make dac benches
    signoff run signoff/csdac8.toml -D build=build/csdac8

Until the layout is drawn the configuration has `layout = ""`, and every row is held on the schematic.

## dc

One 1.8 V source feeds both supply pins, each through a 0 V source, the ideal 16 uA IREF and the two 2 kOhm loads. CLK is held high, so every latch is transparent. A code source swept from 0 to 255 in one `dc` analysis is decoded into D[7:0] by eight B-sources. The deck writes the code, the current into each output and the supply current to `dc.txt`.

`python3 -m embra.benches.dc` reads that file and prints the figures. INL and DNL use the end-point line, from IOUTP against the code and from IOUTN against 255 - code, and the worse of the two is printed. The full-scale error is the worse of IOUTP at code 255 and IOUTN at code 0 against 255 uA. The supply current is what the one source delivers at code 255, and its excess is that less IOUTP at code 255. `model_error_lsb` is the largest gap on either output between the sweep and the behavioural model built from the sweep's own 21 short-form codes.

The script prints nothing when I(255) is under 200 uA, because then the code never reached the switches, or when IOUTP + IOUTN strays more than 1 % at any code from its value at code 255, because then a segment's off side is lost. A missing, garbled or short current file stops it with an error.

## mc

The same circuit is swept over the 21 codes that give each segment by difference (0, 1, 2, 4, 8, 16, 32 and so on to 240, and 255). A B-source maps the swept index to the code. The script takes the 19 segment weights of each output from code differences, builds all 256 codes from them and prints the worse INL and DNL of the two outputs. The rows `inl_mc` and `dnl_mc` read the same 40 fixed-seed mismatch samples at tt.

## step

The step bench runs a 720 ns transient with the 2 kOhm loads of dc. D[7:0] and CLK come from ideal 50 ps edges through the kit's own standard cells, `sky130_fd_sc_hd__buf_2` on each bit and `sky130_fd_sc_hd__clkbuf_4` on CLK, so the DAC sees real edges and the drive it would get on a chip. CLK starts high with code 0, so the operating point loads code 0. Then four times CLK falls, D changes 10 ns later, and CLK rises 40 ns after that. D goes from 0 to 255, from 255 to 0, from 0 to 127 and from 127 to 128, so the last rising edge, at 510 ns, latches the major carry, a step of 1 LSB. The run ends 210 ns after that edge, because the script needs 200 ns after the buffered edge, which comes a little later. The deck writes the time, CLK and D[0] at the DAC's pins, and both output currents to `step.txt`.

`python3 -m embra.benches.step` finds the edges in the waveform, at half of the supply. `settle_ns` runs from the last rising CLK edge until the output stays within 0.5 LSB of its value at the end of the 200 ns window, and `glitch_lsb_ns` is the area by which the output lies outside that band over the window, in LSB ns. Both are the worse of IOUTP and IOUTN. The LSB is the full scale held while D changes from 255 to 0, less the code 0 held before it, over 255.

The script prints nothing unless the latches held while CLK was low. From each change of D until CLK next rises, both outputs must stay within 0.5 LSB of their value at the change. It also prints nothing when the full scale is under 200 uA, or when either output moved by less than 0.5 LSB in its own sense at the last edge, because then code 128 was never loaded.

## compliance

CLK is held high, and both outputs are forced from one source, first to 0.4 V and then to 1.2 V, each through its 0 V source. At each voltage the 21 codes of mc are swept, and the deck writes `compliance_0v4.txt` and `compliance_1v2.txt`. `python3 -m embra.benches.compliance` takes the full scale and the 19 segment weights of each output at each voltage, the weights from code differences as in mc. `fs_shift_lsb` is the change of full scale in LSB of the 0.4 V run, and `segment_shift_pct` the largest change of one segment relative to its own current at 0.4 V. Both are taken on IOUTP against the code and on IOUTN against 255 minus the code, and the worse is printed. The script prints nothing when either file fails the steering guard of dc.

## startup

The supply ramps from 0 to its corner's value in 1 us, and IREF ramps with it from a B-source that, like the mirror that feeds it on a chip, cannot pull its pin above the supply. D[7:0] and CLK are tied to the supply, so the DAC holds code 255 once its latches have power. The transient runs 100 us with Gear's method and steps of at most 0.5 us, as the mirror's start-up bench does, and writes `startup.txt`. `python3 -m embra.benches.startup` prints `fs_time_us`, the time from the start of the ramp until IOUTP stays within 0.5 LSB of its final value, with the LSB taken as that final value over 255. It prints nothing when the final value is under 200 uA, or when IOUTP still leaves the band in the last 25 us, because then it has not settled.

## Faults

`signoff/csdac8.toml` plants three faults, each a patch under `tests/faults/` that the run applies to a copy of the project before it builds the DAC set again. `narrow_msb.patch` makes the 16 units of the segment that turns on at code 128 10 % narrower in the block's netlist, and must fail `dnl`. `shorted_cascode.patch` joins the drain and source of the cascode in the head of that same segment, and `shorted_cascode_all.patch` does the same in the head primitive, so that all 19 heads carry the short. Each short must fail both `segment_compliance` and `compliance`, so each stands in the configuration twice, once for each row. `tests/test_dac_faults.py` builds the DAC set from `params/csdac8.toml` without Magic on a clean copy of the library and on a patched copy, and compares every file that the two builds write, the netlists, Tcl scripts and symbols, line by line. Each line removed or added, with its line number, must be one that the patch is meant to change, and the numbers of lines removed and added must be those worked out by hand, so a change anywhere else fails.

## Simulator behaviour

`signoff` runs ngspice in its HSPICE mode, where a `dc` sweep solves every point as a fresh operating point instead of starting from the last one. At tt each point of the DAC takes about 38 Newton iterations. ngspice's `rusage all`, added after the `dc` line of the deck that the tt run of the bypass test below writes, counts 9,758 over the 256 codes. At ss_hot, ss_cold, ff_hot and ff_cold Newton does not converge from the fresh start, and nearly every point falls back on gmin stepping, 225 of the 256 at ss_cold and 255 or 256 at the other three. We traced part of it to the MOS capacitor on VBC: without it, a cut-down deck of two heads on the bias converged at ss_hot. Node sets on the bias and array nets fixed some of these corners and broke others, so the decks keep only a node set of 1.5 V on the outputs, which keeps the tt sweep off gmin stepping.

We timed the sweep at commit 5190fc8 with `signoff sim signoff/csdac8.toml dc --schematic --corner tt,sf,fs,ss_hot_high,ss_hot,ss_cold,ff_hot,ff_cold -D build=build/csdac8 -j 4`, one ngspice run on each core. It took 57 to 65 s at tt, sf, fs and ss_hot_high, and 3.2 to 3.6 min at the four corners with gmin stepping. In the DAC's sign-off run at cebb10d (`make signoff-dac`, with `-j 6`) the same four corners took 7.6 to 9.6 min.

The decks also set `bypass=1`. We ran `signoff sim signoff/csdac8.toml dc --schematic --corner tt -D build=build/csdac8 -j 1` three times on one core at 5190fc8 with the deck that `make benches` writes, and three times with a copy of it without `bypass=1`. Bypass took the run from 73 to 83 s down to 49 to 58 s and moved I(255) by 0.2 pA.

## Results

These come from `make signoff-dac` at 5190fc8, which ran `signoff run signoff/csdac8.toml -D build=build/csdac8 -j 2` on the schematic of the DAC set, held to two cores with `taskset -c 6,7`, and ended in SIGNOFF OPEN. Every binding row is met on the schematic at its corners, and the rows stay open because the layout is not drawn.

| Corner | INL | DNL | Full-scale error | Supply | Supply excess | Model error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.00064 LSB | 0.00059 LSB | 0.0165 % | 279.4 uA | 24.3 uA | 0.00012 LSB |
| ss_hot | 0.00063 LSB | 0.00059 LSB | 0.0089 % | 279.2 uA | 24.2 uA | 0.00014 LSB |
| ss_hot_high | 0.00052 LSB | 0.00051 LSB | 0.0225 % | 279.5 uA | 24.4 uA | 0.00010 LSB |
| ss_cold | 0.00089 LSB | 0.00080 LSB | 0.0001 % | 279.2 uA | 24.2 uA | 0.00019 LSB |
| ff_hot | 0.00051 LSB | 0.00050 LSB | 0.0267 % | 279.6 uA | 24.5 uA | 0.00011 LSB |
| ff_cold | 0.00076 LSB | 0.00066 LSB | 0.0316 % | 279.6 uA | 24.5 uA | 0.00017 LSB |
| sf | 0.00064 LSB | 0.00058 LSB | 0.0205 % | 279.4 uA | 24.3 uA | 0.00012 LSB |
| fs | 0.00064 LSB | 0.00059 LSB | 0.0126 % | 279.4 uA | 24.4 uA | 0.00012 LSB |

The supply excess is the bias's 16 + 4 + 4 = 24 uA and the logic row's leakage. Over the 40 mismatch samples the largest INL was 0.284 LSB (sample 36) and the largest DNL 0.198 LSB (sample 1). The samples' INL averaged 0.171 LSB with a sigma of 0.041 LSB, and their DNL 0.123 LSB with 0.031 LSB. The behavioural model's prediction for the signed-off unit sigma of 1.25 %, `embra.model.predict_mismatch(0.0125, samples=4000, seed=1)`, gives 0.175 LSB and 0.051 LSB for INL and 0.129 LSB and 0.036 LSB for DNL, which is the second simulation that the mismatch figures are compared with.

The fault `tests/faults/narrow_msb.patch` makes the 16 units of the segment that turns on at code 128 10 % narrower in the block's netlist. In the same sign-off run the dc bench's DNL with it was 1.61 LSB to 1.95 LSB over the eight corners, against the 0.5 LSB row, so the fault is caught. By hand, a weak-inversion segment 10 % narrower carries 14.4 uA, and the step at code 128 is then 14.4 - 15 = -0.6 uA, a DNL of -1.6 LSB. The cold corners read higher because the narrower units also shift in threshold.

### Step, compliance and start-up

The same run gave these.

| Corner | Settling | Glitch area | Full-scale shift | Segment shift | Start-up |
| --- | --- | --- | --- | --- | --- |
| tt | 2.244 ns | 5.103 LSB ns | 0.093 LSB | 0.042 % | 5.26 us |
| ss_hot | 1.486 ns | 5.259 LSB ns | 0.112 LSB | 0.044 % | 5.28 us |
| ss_hot_high | 1.949 ns | 5.350 LSB ns | 0.132 LSB | 0.052 % | 5.29 us |
| ss_cold | 2.306 ns | 7.556 LSB ns | 0.076 LSB | 0.038 % | 5.07 us |
| ff_hot | 2.406 ns | 5.940 LSB ns | 0.131 LSB | 0.052 % | 4.43 us |
| ff_cold | 0.746 ns | 4.888 LSB ns | 0.142 LSB | 0.063 % | 4.88 us |
| sf | 2.443 ns | 6.783 LSB ns | 0.098 LSB | 0.044 % | 5.21 us |
| fs | 2.128 ns | 5.400 LSB ns | 0.088 LSB | 0.040 % | 5.27 us |

Every corner printed its step figures, so both outputs held each old code within 0.5 LSB while D changed with CLK low. The settling, compliance, segment compliance and start-up rows are met at all eight corners on the schematic. The stretch row `glitch` is missed at every corner, worst at ss_cold, and is listed as `embra:miss:glitch_area`. The glitch is the major carry's and larger on IOUTP. Reading each output of the run's `step.txt` apart with the script's own functions gives 5.10 LSB ns on IOUTP against 2.76 on IOUTN at tt, and 7.56 against 4.36 at ss_cold, with IOUTP peaking 36 LSB and 48 LSB away from its final value. The switch drive's crossing point has not been tuned yet.

`signoff sim signoff/csdac8.toml step --corner tt --schematic -D build=build/csdac8` at the same commit gives 1.167 ns and 6.123 LSB ns at tt instead. `signoff sim --schematic` takes the bench's own kit cells, the clkbuf_4 on CLK and the buf_2 on each bit, from the kit's schematic netlists, while the sign-off run takes them as Magic extracts them from the kit's layout, with their diffusion areas and wiring capacitance, so the edges that reach the DAC's pins differ. The figures of the rows are the sign-off run's. The script's settling and glitch are compared with hand values on stand-in waveforms, in section Checks of the measurements.

With the shorted cascodes at tt (`signoff sim signoff/csdac8.toml compliance --corner tt --schematic` on a copy of cebb10d patched with each fault), one shorted head shifted its own segment by 2.97 % and full scale by 0.57 LSB, and all heads shorted shifted full scale by 7.6 LSB and the worst segment by 3.6 %. Both faults are past both rows. In the sign-off run at 5190fc8 the worst corner of each was ff_cold, where one shorted head shifted its segment by 4.63 % and full scale by 0.89 LSB, and all heads shorted shifted the worst segment by 5.39 % and full scale by 11.9 LSB.

## Checks of the measurements

`tests/test_dac_benches.py` netlists both schematics with xschem against the DAC set's symbol and runs them on `tests/cases/benches/csdac8_standin.sp`, whose segment currents are set by hand, then runs the post script on what the deck wrote.

| Bench | Stand-in | Figures worked out by hand |
| --- | --- | --- |
| dc | segment 8, which turns on at code 128, 2 % low | INL 0.1596 LSB at code 127, DNL 0.3191 LSB at code 128, full-scale error 0.1255 %, supply 279.18 uA, excess 24.5 uA, model error 0 |
| dc | one segment 1 % high and another 2 % low, in either order | DNL 0.3196 LSB |
| dc | IOUTP 0.4 uA high at code 77, IOUTN short 1 % of segment 5 | DNL 0.4 LSB, from IOUTP |
| dc | IOUTP 0.3 uA high at code 77, IOUTN short 2 % of segment 5 | DNL 0.3191 LSB, from IOUTN |
| dc | IOUTP 0.1 uA high at code 77, which no short-form code sees | model error 0.1 LSB |
| dc | segment 1 5 % high | full-scale error 0.3137 % |
| mc | segment 8 2 % low | the dc bench's INL and DNL |
| mc | IOUTN short 2 % of segment 5 | DNL 0.3191 LSB, from IOUTN |
| mc | IOUTN short 15.5 % of segment 9, 0.973 % of full scale | DNL 2.4945 LSB, from IOUTN |
| mc | every thermometer segment 22.5 % low, I(255) of 201 uA | DNL 4.2985 LSB |
| step | output lag of 10 ns on `csdac8_transient_standin.sp` | settling 10 ln 2 = 6.93 ns, glitch 10 (1 - ln 2) / 2 = 1.534 LSB ns |
| step | the same with the response 5 ns late | settling 11.93 ns, glitch 4.03 LSB ns |
| compliance | one segment 0.2 % higher at 1.2 V, on IOUTP or on IOUTN | 0.2 % and 0.032 LSB |
| compliance | segments at 0.2 % and 0.1 % in either order | 0.2 % |
| startup | full scale with a 5 us time constant | 5 ln 510 = 31.17 us |

The step bench's tests replace the kit's buffers with behavioural ones from `standard_cells_standin.sp`, so that ngspice runs them without the kit's models. The step script prints nothing when the stand-in follows D while CLK is low, and the start-up script nothing when full scale still moves in the last 25 us. `tests/test_transient.py` checks each guard of both scripts just either side of its limit on written waveforms. The dc and mc scripts, each on its own bench, print nothing when one segment's IOUTN side is tied off, when the latch gates are held low, when a segment's off side is short by 1.004 % of full scale (but do at 0.973 %), and when I(255) is 199.8 uA (but do at 201 uA). Where the mc script prints nothing for the tied-off side or past either limit, the tests also check the reason that it gives. A missing file, a garbled number, a lost code and a file with other columns each stop the dc script with an error, and an mc file with a code outside the 21 stops the mc script. The tests also check that the committed schematics are what `generate.py` writes and that each deck instantiates the DAC once with the ports of the plan.
