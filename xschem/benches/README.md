# Benches of embra_csdac8

The DAC's benches are xschem schematics with their ngspice control block in a `code_shown` instance. `generate.py` types them out from the pin places of the DAC's built symbol, and the schematics say so in their first line. `make benches` netlists them into `build/benches/`, where `signoff/csdac8.toml` takes them. The DAC's symbol is a primitive, so xschem writes its instance line alone and `signoff` supplies the block's netlist.

    make dac benches
    signoff run signoff/csdac8.toml -D build=build/csdac8

Until the layout is drawn the configuration has `layout = ""`, and every row is held on the schematic.

## dc

One 1.8 V source feeds both supply pins, each through a 0 V source, the ideal 16 uA IREF and the two 2 kOhm loads. CLK is held high, so every latch is transparent. A code source swept from 0 to 255 in one `dc` analysis is decoded into D[7:0] by eight B-sources. The deck writes the code, the current into each output and the supply current to `dc.txt`.

`python3 -m embra.model dc` reads that file and prints the figures. INL and DNL use the end-point line, from IOUTP against the code and from IOUTN against 255 - code, and the worse of the two is printed. The full-scale error is the worse of IOUTP at code 255 and IOUTN at code 0 against 255 uA. The supply current is what the one source delivers at code 255, and its excess is that less IOUTP at code 255. `model_error_lsb` is the largest gap on either output between the sweep and the behavioural model built from the sweep's own 21 short-form codes.

The script prints nothing when I(255) is under 200 uA, because then the code never reached the switches, or when IOUTP + IOUTN strays more than 1 % at any code from its value at code 255, because then a segment's off side is lost. A missing, garbled or short current file stops it with an error.

## mc

The same circuit is swept over the 21 codes that give each segment by difference (0, 1, 2, 4, 8, 16, 32 and so on to 240, and 255). A B-source maps the swept index to the code. The script takes the 19 segment weights of each output from code differences, builds all 256 codes from them and prints the worse INL and DNL of the two outputs. The rows `inl_mc` and `dnl_mc` read the same 40 fixed-seed mismatch samples at tt.

## Simulator behaviour

`signoff` runs ngspice in its HSPICE mode, where a `dc` sweep solves every point as a fresh operating point instead of starting from the last one. Each point of the DAC takes about 42 Newton iterations, so one sweep of 256 codes takes about 2 min at tt, sf, fs and ss_hot_high. At ss_hot, ss_cold, ff_hot and ff_cold Newton does not converge from the fresh start, and every point falls back on gmin stepping, so a sweep takes 7.6 to 9.6 min. We traced part of it to the MOS capacitor on VBC: without it, a cut-down deck of two heads on the bias converged at ss_hot. Node sets on the bias and array nets fixed some of these corners and broke others, so the decks keep only a node set of 1.5 V on the outputs, which keeps the tt sweep off gmin stepping. The decks also set `bypass=1`, which took the tt sweep from 132 s to 115 s and moved I(255) by less than 1 pA.

## Results

These come from `make signoff-dac`, which ran `signoff run signoff/csdac8.toml -D build=build/csdac8` on the schematic of the DAC set and ended in SIGNOFF OPEN. Every row that the dc and mc benches judge is met on the schematic, and the rows stay open because the layout is not drawn and the step, compliance and start-up benches are not built yet.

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

The supply excess is the bias's 16 + 4 + 4 = 24 uA of the plan and the logic row's leakage. Over the 40 mismatch samples the largest INL was 0.284 LSB (sample 36) and the largest DNL 0.198 LSB (sample 1). The samples' INL averaged 0.171 LSB with a sigma of 0.041 LSB, and their DNL 0.123 LSB with 0.031 LSB. The behavioural model's prediction for the signed-off unit sigma of 1.25 %, `embra.model.predict_mismatch(0.0125, samples=4000, seed=1)`, gives 0.175 LSB and 0.051 LSB for INL and 0.129 LSB and 0.036 LSB for DNL, which is the second simulation that the mismatch figures are compared with.

The fault `tests/faults/narrow_msb.patch` draws the 16 units of the segment that turns on at code 128 10 % narrower. With it the dc bench's DNL was 1.61 LSB to 1.95 LSB over the eight corners, against the 0.5 LSB row, so the fault is caught. By hand, a weak-inversion segment 10 % narrower carries 14.4 uA, and the step at code 128 is then 14.4 - 15 = -0.6 uA, a DNL of -1.6 LSB. The cold corners read higher because the narrower units also shift in threshold.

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

The scripts print nothing when one segment's IOUTN side is tied off, when the latch gates are held low, when a segment's off side is short by 1.004 % of full scale (but do at 0.973 %), and when I(255) is 199.8 uA (but do at 201 uA). A missing file, a garbled number, a lost code and a file with other columns each stop the script with an error. The tests also check that the committed schematics are what `generate.py` writes and that each deck instantiates the DAC once with the ports of the plan.
