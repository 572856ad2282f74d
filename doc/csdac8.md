# embra_csdac8

`embra_csdac8` is Embra's 8-bit segmented current-steering DAC. Fifteen thermometer segments of 16 LSB and binary segments of 8, 4, 2 and 1 LSB sink their current into IOUTP or IOUTN, and every segment is built from 1 uA unit sources in one common-centroid array (Embra architecture, sections The DAC and Current sources). This page covers the block's schematic, its array, its switch row, the block laid out whole and its sign-off on our own extraction.

## Block

`embra build params/csdac8.toml` writes the block from the set's `[block]` table as `build/spice/embra_csdac8.spice`, which holds every subcircuit that the block uses apart from the kit's, and its symbol `build/xschem/embra_csdac8.sym`. The array and the bias also get files of their own, `csdac8_array.spice` and `csdac8_bias.spice`.

| Port | Direction | Use |
| --- | --- | --- |
| D[7] to D[0] | in | code, retimed by the latches |
| CLK | in | latch gate; the latches pass the code while CLK is high |
| IREF | in | 16 uA reference current sunk into the reference stack |
| IOUTP, IOUTN | inout | the complementary current outputs |
| VDDA | supply | bias branch and switch heads |
| VDDD | supply | logic row |
| VSS | ground | everything |

Hold the code for a while after CLK falls. The latches of D0 to D3 take D directly, while CLK reaches their GATE only through the logic row's clkbuf_4, so a change of D at the falling edge of CLK can still pass into them. The logic row's own bench gave a hold of 465 ps at ss_cold in the CI run of 77cd999 (`code_hold` in Benches of the primitives, section Results). Setup and hold times at the block's pins are not characterised yet, and the benches change D 5 ns after CLK falls and 10 ns before it rises.

The block holds four parts.

| Part | Subcircuit | What it is |
| --- | --- | --- |
| source array | `csdac8_array` | 272 unit nfets on the drains NT1 to NT15, NB8, NB4, NB2, NB1 and NR of the map below, gates on VBN, and the spare and a ring of 70 dummy units on VSS |
| bias | `csdac8_bias` | the `mirror` cell without its reference units, which sit in the array on NR, so that VBN is taken from the array's own units |
| switch row | `csdac8_switch_row` | the 19 switch heads drawn together, each a cascode of its weight over a switch pair, on its segment's drain net |
| logic row | `logic_row` | the decoder and the 19 latches, whose segment s drives the head of the s-th segment of the switching order, then B8 to B1 |

IREF is the array's VBN net, so the reference current flows straight into the cascoded reference stack. No element of the block is ideal, and no subcircuit of ours carries `m=`. The `[block]` table names the block, the array shape `[16, 17]`, which must be that of the computed map, one ring of dummy units, and the set's mirror and logic row cells. The set must also hold a head of each weight, from which the switch row takes its columns. A bad table stops `embra build` with one message and writes nothing.

The benches are described in Benches of embra_csdac8. The source array and the switch row are also signed off on their own (sections Source array layout, Source array sign-off, Switch row layout and Switch row sign-off), and the whole block is laid out and signed off on its own extraction (sections Block layout, Own extraction of the block and Block sign-off).

## Array map and switching order

The source array holds 272 units in 16 rows of 17, inside the ring of dummy units that `cc_array` draws around it. Each unit belongs to one of these groups.

| Label | Group | Units |
| --- | --- | --- |
| T1 to T15 | thermometer segments | 16 each |
| B8, B4, B2, B1 | binary segments | 8, 4, 2, 1 |
| R | the bias mirror's reference stack, which sets VBN for the array at 1:1 | 16 |
| S | spare, tied off as a dummy | 1 |

`embra.blocks.csdac8_array` computes the map. We cut the array into quads, four units mirrored about both centre lines, and pairs in the middle column mirrored about the line between rows 8 and 9. A group made of quads and pairs has its centroid exactly on the array centre, so a linear gradient leaves its current unchanged. The column offsets of 1 to 8 pitches split into two halves with equal sums of squares, 1, 4, 6, 7 and 2, 3, 5, 8, and the row offsets of 0.5 to 7.5 pitches split the same way, into 0.5, 3.5, 5.5, 6.5 and 1.5, 2.5, 4.5, 7.5. Each 16-unit group takes four quads whose column offsets make one half and whose row offsets make one half. The 64 quads give 16 such groups, and all of them have the same second moments, so a quadratic gradient shifts each by the same amount.

B1 and the spare take the two middle units of the centre column, so each lies half a row pitch from the centre, the most that the design review allows for an odd group (Design review of the architecture, finding R8). B2 takes another pair of the middle column. One of the 16 groups is split, two of its quads into B8, one into B4 and one into the reference, which also takes the six pairs of the middle column left over. A search over the groups, the ways to split each and the pairs open to B2 keeps the binary segments' second moments closest to the thermometer segments'. The reference's own error scales every segment alike and leaves INL and DNL unchanged. The other 15 groups are T1 to T15, and every group except B1 and the spare is symmetric about both centre lines.

This is the map, top row first, as `embra array-map` prints it.

```
T12  T5  T6 T13  T7 T14 T15  T8   R  T8 T15 T14  T7 T13  T6  T5 T12
 B8  T1  T2  T9  T3 T10 T11  T4   R  T4 T11 T10  T3  T9  T2  T1  B8
T11  T4  T1  B4  T2  T9 T10  T3   R  T3 T10  T9  T2  B4  T1  T4 T11
T15  T8  T5 T12  T6 T13 T14  T7  B2  T7 T14 T13  T6 T12  T5  T8 T15
T10  T3  T4 T11  T1   R  T9  T2   R  T2  T9   R  T1 T11  T4  T3 T10
T14  T7  T8 T15  T5 T12 T13  T6   R  T6 T13 T12  T5 T15  T8  T7 T14
T13  T6  T7 T14  T8 T15 T12  T5   R  T5 T12 T15  T8 T14  T7  T6 T13
 T9  T2  T3 T10  T4 T11  B8  T1  B1  T1  B8 T11  T4 T10  T3  T2  T9
 T9  T2  T3 T10  T4 T11  B8  T1   S  T1  B8 T11  T4 T10  T3  T2  T9
T13  T6  T7 T14  T8 T15 T12  T5   R  T5 T12 T15  T8 T14  T7  T6 T13
T14  T7  T8 T15  T5 T12 T13  T6   R  T6 T13 T12  T5 T15  T8  T7 T14
T10  T3  T4 T11  T1   R  T9  T2   R  T2  T9   R  T1 T11  T4  T3 T10
T15  T8  T5 T12  T6 T13 T14  T7  B2  T7 T14 T13  T6 T12  T5  T8 T15
T11  T4  T1  B4  T2  T9 T10  T3   R  T3 T10  T9  T2  B4  T1  T4 T11
 B8  T1  T2  T9  T3 T10 T11  T4   R  T4 T11 T10  T3  T9  T2  T1  B8
T12  T5  T6 T13  T7 T14 T15  T8   R  T8 T15 T14  T7 T13  T6  T5 T12
```

With the DAC's unit, `cc_array` draws the map at a column pitch of 6.19 um and a row pitch of 7.68 um. No row holds more than nine groups, so the ten metal 3 tracks of a row, G and nine drains, fit within the row pitch that the unit's height sets already. Every centroid of an even group lies exactly on the centre, and B1 and the spare lie 3.84 um above and below it.

Because the thermometer segments share their first and second moments, linear and quadratic gradients shift them all alike, and no turn-on order changes INL for them. The search for the order still weighs these terms first and then chooses among the tied orders by the cubic and quartic terms. At each step it takes the segment that brings the running sum of the errors closest to zero, so the cumulative error alternates in sign instead of growing, and it then swaps pairs of segments for as long as the worst step improves, for at most 20 passes. The order is

    T2 T13 T6 T11 T15 T4 T8 T1 T7 T9 T5 T10 T14 T12 T3

The logic row's thermometer segment 0 drives T2, its segment 1 drives T13, and so on (Embra, section Logic row).

### Gradient study

In the study a unit x and y pitches from the centre carries its ideal current times 1 + g(x, y). The linear term of g reaches 1 % at the unit farthest from the centre along its direction, and we try 24 directions 15 degrees apart. The quadratic term grows with the square of the distance from the centre and reaches 1 % at the four corner units, and we try it with either sign. The behavioural model turns the 19 segment weights into INL and DNL on the end-point line, and the table gives the worst of IOUTP and IOUTN over the 48 cases.

The row-by-row arrangement fills the array in raster order from the top left unit, T1 to T15 in runs of 16 units, then B8, B4, B2, B1, the reference and the spare, and switches T1 to T15 in that order. We also give it the order that the search picks for it.

| Map | Order | Worst INL | Worst DNL |
| --- | --- | --- | --- |
| computed | searched | 0.0090 LSB | 0.0118 LSB |
| row by row | searched | 0.1866 LSB | 0.3133 LSB |
| row by row | T1 to T15 | 0.6878 LSB | 0.3133 LSB |

The command that gives the map, the order, the centroid check and the table is

    embra array-map params/csdac8.toml

It exits with 1 when a centroid lies outside its tolerance.

On the computed map what INL remains comes from the binary segments. B2 and B1 must sit in the middle column, where x is zero, and the search balances their shortfall in x squared against B8 and B4. On the row-by-row map the searched order cuts INL by more than three times but leaves DNL where it was, because the worst step is that of the top row's segment alone, which no order changes.

## Source array layout

`embra build params/csdac8.toml` draws the array as `csdac8_array` with `cc_array`, whose track plan and VSS mesh the README describes, and prints its box. The DAC's array differs from the primitive in three ways. Its nets are the block's, VBN on every unit's gate and NT1 to NT15, NB8 to NB1 and NR on the drains. Its ring is the p+ ring alone, `guard_ring_csdac8_array`, because the array holds nfets only and the bias strip below it has its own n-well ring. Its spines leave the ring downwards and end in pins on the bottom edge, VBN first, then the drain lines in the order of the heads that sit below them (the thermometer segments in turn-on order, then NB8, NB4, NB2 and NB1), and NR last, for the bias strip. The one VSS pin is a metal 2 label on the bottom side of the ring, under the middle of the array, where the block joins it to its VSS spine (section Block layout).

| Pin | Layer | Place |
| --- | --- | --- |
| VSS | metal 2 | bottom side of the ring, under the array's middle |
| VBN | metal 2 | bottom edge, first spine |
| NT2, NT13, NT6, NT11, NT15, NT4, NT8, NT1, NT7, NT9, NT5, NT10, NT14, NT12, NT3 | metal 2 | bottom edge, the next 15 spines |
| NB8, NB4, NB2, NB1 | metal 2 | bottom edge, the next 4 spines |
| NR | metal 2 | bottom edge, last spine |

The array is 134.84 um wide and 139.81 um high, 18,852 um2, as `embra build` prints it, against the 137.2 by 142.0 um that Embra architecture, section Area, gives for the first drawing with the double ring. `signoff` measures 18,921 um2, the area of the cell's bounding box in the GDS. This is the array drawn from the GDS that `make dac` writes, with the drawn layers alone.

![csdac8_array](pictures/csdac8_array.png)

    python3 -m embra.picture build/csdac8/gds/csdac8_array.gds csdac8_array doc/pictures/csdac8_array.png --width 640

The two range sets `array_least` and `array_fingers` draw the same array from the least unit and from a unit of three fingers, and `make test` runs both through DRC, LVS and extraction.

## Source array sign-off

`signoff/csdac8_array.toml` signs off the array as a block of its own, with DRC, LVS, extraction with resistance and one bench at the eight corners of the DAC's specification. `make dac array-extraction` builds the DAC's set and writes the array's own extraction, and `signoff run signoff/csdac8_array.toml -D build=build/csdac8` runs it. `make test` runs both.

### Bench

The bench, `python3 -m embra.benches.array`, is a command that writes its own deck for each corner and each mismatch sample. It feeds 16 uA of IREF into VBN of the DAC's bias cell, `csdac8_bias`, whose reference cascode carries it into NR, so the array's 16 reference units set VBN for the whole array as they do in the block. The deck includes the bias's schematic from the DAC's build, since the array's configuration signs off the array alone. Each of the 19 segment drain lines is held at V(NR) through a voltage-controlled source and a 0 V ammeter. Every head's cascode carries its segment's current at the same density as the reference cascode carries IREF, so in the DAC each drain line sits where the reference cascode holds NR. That is 0.199 V at tt, between 0.163 V at ss_cold and 0.250 V at ss_hot_high. One operating point gives the 19 segment currents and the reference current.

| Figure | What it is |
| --- | --- |
| `array.segment_error_pct` | the largest error of a segment's current against its unit count, the unit being the 255 segment units' mean current |
| `array.inl_lsb`, `array.dnl_lsb` | the worst INL and DNL of all 256 codes of either output, which `embra.model` predicts from the 19 segment currents in the logic row's order |
| `array.vss_drop_mv` | the largest voltage of any unit source node above the VSS pin |
| `array.reference_error_pct` | the mean unit current against IREF/16, printed without a row |

The rows are the configuration's own. A segment error of 0.5 % in a 16-unit segment is 0.08 LSB, under the 0.1 LSB that the array may spend of the DAC's INL. The mismatch rows take the DAC's own 0.5 LSB on INL and DNL in each of 40 samples at tt. The drop row's 0.43 mV is the drop that takes a weak-inversion unit 1.2 % low, at about 2.8 % per mV, which is the unit's own mismatch sigma.

### Results

These are the figures of `signoff run signoff/csdac8_array.toml -D build=build/csdac8` on two cores, on the own extraction, at commit 5aa1d95, after `make dac array-extraction`. The run ended SIGNOFF PASS.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| segment_error | at most 0.5 % | 0.0473 % | ff_cold |
| inl | at most 0.1 LSB | 0.00210 LSB | ff_cold |
| dnl | at most 0.1 LSB | 0.00158 LSB | ff_cold |
| inl_mc | at most 0.5 LSB | 0.304 LSB | tt, sample 27 |
| dnl_mc | at most 0.5 LSB | 0.211 LSB | tt, sample 24 |
| vss_drop | at most 0.43 mV | 0.227 mV | ss_hot |

| Corner | V(NR) | Segment error | INL | DNL | VSS drop |
| --- | --- | --- | --- | --- | --- |
| tt | 0.199 V | 0.0405 % | 0.00181 LSB | 0.00139 LSB | 0.2267 mV |
| ss_hot | 0.246 V | 0.0328 % | 0.00147 LSB | 0.00115 LSB | 0.2267 mV |
| ss_hot_high | 0.250 V | 0.0329 % | 0.00147 LSB | 0.00116 LSB | 0.2267 mV |
| ss_cold | 0.163 V | 0.0466 % | 0.00207 LSB | 0.00154 LSB | 0.2267 mV |
| ff_hot | 0.250 V | 0.0331 % | 0.00148 LSB | 0.00117 LSB | 0.2267 mV |
| ff_cold | 0.167 V | 0.0473 % | 0.00210 LSB | 0.00158 LSB | 0.2267 mV |
| sf | 0.199 V | 0.0405 % | 0.00181 LSB | 0.00139 LSB | 0.2267 mV |
| fs | 0.200 V | 0.0405 % | 0.00181 LSB | 0.00140 LSB | 0.2267 mV |

The mesh and the map leave the array's own INL under a hundredth of its budget. At every corner the largest segment error is B1's, 0.033 % to 0.047 % low. B1 is one unit beside the array's centre, where the mesh lifts a source most, so it runs below the mean unit, which sees the mesh's average lift. The next largest, T12 and B4, stay near 0.01 %. The VSS drop is the same at every corner, because the extracted wire resistance is Magic's typical value at every corner and every unit carries 1 uA. The res corners therefore do not reach the mesh, which `signoff/pending` lists as `embra:miss:array_wire_corners`. Most of the 0.227 mV is common to every unit and to the reference units, which sit on the same mesh, so VBN follows it.

We checked the drop figure against a second calculation, a linear solve of Magic's whole VSS network from `signoff extract signoff/csdac8_array.toml csdac8_array` with 1 uA into each of the 271 unit sources and the VSS pin held at 0 V. It gave 0.2267 mV at the highest source, against 0.2266 mV from the bench on the same netlist at tt. The INL and DNL that the model predicts from printed segment currents are checked against a hand calculation in `tests/test_array_bench.py`.

### The substrate node

Magic names the substrate node after VSS, the net that the taps touch, and the question was whether that node joins every tap bar to the pin and hides the mesh's drop. It does not. In the whole extraction each device's bulk lands on one of 19 nodes of the tap network, one a column, and these sit 0.10 to 0.11 mV above the pin in the linear solve above, not at the pin. The taps are joined only through their own wires, so the drop in the table is the mesh's own and needs no second figure with the taps left out.

### Own extraction

Magic's extraction with resistance writes a resistor for every tile of every wire and every contact cut. Of the whole array's 118,096 resistors in `signoff extract`'s netlist, 116,663 are on VSS, and its operating point took ngspice's default solver over a minute. `python3 -m embra.extraction` writes our own netlist, which the configuration names in `extracted`. It flattens the cell with KLayout, runs the same Magic script as `signoff`, and then reduces the network. It first removes every inner node whose removal adds no resistor, which is exact. It then solves each net for a unit current at each device pin, joins neighbouring nodes whose potentials lie within 1 % of the net's largest, fits the resistors between the groups to the currents that flowed between them, and repeats the exact step. Every capacitor is kept on a node of its own net. Magic's extraction with resistance counts each piece's coupling capacitance again in its capacitance to the substrate, so the command takes each net's substrate capacitance from Magic's plain extraction instead. `signoff` matches the netlist against the schematic and finds the capacitance that it needs. The command prints the counts.

| Netlist | Resistors | Capacitors | Total capacitance | Devices |
| --- | --- | --- | --- | --- |
| `signoff extract` | 118,096 | 919 | | 342 |
| Magic's run in `embra.extraction` | 96,455 | 9,695 | 8,992 fF | 342 |
| own extraction | 3,192 | 885 | 4,015 fF | 342 |

We ran the bench on both netlists with the layout and bench of 5aa1d95, the whole extraction through `signoff run` with `extracted` taken out of the configuration, and the own one through `signoff sim signoff/csdac8_array.toml array --corner tt,ss_cold` and `signoff run`. Each of the 20 line currents agrees within 0.0010 % at tt and 0.0013 % at ss_cold, against the 0.01 % that we asked of it. Over the 40 mismatch samples of the two `signoff run`s, INL and DNL agree within 0.00005 LSB and every line current within 0.0013 %. With ngspice's KLU solver, which the bench sets, one operating point took 1.30 s of analysis at tt and 0.87 s at ss_cold on the whole extraction, and 0.072 s and 0.057 s on the own one, on one core. A run of ngspice, loading included, took 11.3 s and 1.1 s. `doc/ci_budget.md` gives the times of the whole run.

## Switch row layout

`embra build params/csdac8.toml` draws the 19 heads together as `csdac8_switch_row` and prints its box. The heads are the columns of `embra.cells.head`, the code that draws each head and unit cell alone (README, section Cells), so the row has the same rows of devices and the same p-tap strip on both sides of every row. Each column is a head with its switch pair at the bottom and its cascode above, one finger to a row, so the 16-unit head is 16 rows high and 11.06 um wide. Its NS lane ends in a pin on the top edge, and its SWP and SWN lanes end in pins on the bottom edge toward the logic row.

The columns stand left to right in the order of the array's drain pins, which is the logic row's segment order (the thermometer segments in turn-on order, then B8 to B1). Segment s drives SWP<s> and SWN<s> and sinks its current from its array label's drain net, so the NS pins read NT2, NT13, NT6 and so on along the top edge, as the array's pins do along its bottom. The array's pins are bunched on a 0.7 um pitch at its right, while the row's are spread at its 6.1 um column pitch, so the channel between the two fans out. That channel is the block's, and it is not drawn yet.

| Pin | Layer | Place |
| --- | --- | --- |
| NT1 to NT15, NB8, NB4, NB2, NB1 | metal 2 | top edge, one at each column's left, in the array's pin order |
| VBC | metal 2 | top edge, on the spine right of the last column |
| SWP0 to SWP18, SWN0 to SWN18 | metal 2 | bottom edge, each column's pair below it |
| IOUTP, IOUTN | metal 3 | left edge, on the ends of the two buses |
| VSS, VDD | metal 1 | bottom of the guard ring |

A row is cut into tiers only when one tier would be wider than the array. Each tier has its own guard ring, its own IOUTP and IOUTN buses and its strips, and head i goes to tier i mod T and column i div T, so that the pins along both edges stay in the heads' order. The NS lanes of lower tiers pass up through the tiers above, and the switch lanes of upper tiers pass down, in lanes that every column keeps for them. The buses of all tiers join on two metal 2 lines left of the rings. The DAC's set fits in one tier. The range set `array_least`, whose array is 49.47 um wide, takes seven.

| Cell | Width | Height | Area | Tiers |
| --- | --- | --- | --- | --- |
| `csdac8_array` | 134.84 um | 139.81 um | 18,852 um2 | |
| `csdac8_switch_row` | 120.86 um | 131.89 um | 15,940 um2 | 1 |

These are the boxes that `embra build params/csdac8.toml` prints. The row is 14 um narrower than the array and sits in the range of 11,000 to 16,500 um2 that Embra architecture, section Area, gives it. About 2,300 um2 of it is empty, above the four binary heads, which fill 8, 4, 2 and 1 of the 16 rows (49 empty places of 6.10 by 7.73 um).

![csdac8_switch_row](pictures/csdac8_switch_row.png)

    python3 -m embra.picture build/csdac8/gds/csdac8_switch_row.gds csdac8_switch_row doc/pictures/csdac8_switch_row.png --width 640

## Switch row sign-off

`signoff/heads.toml` signs off the switch row beside the five heads, with DRC, LVS, extraction with resistance and two benches at the eight corners of the DAC's specification. `make dac switch-row-extraction` builds it and writes its own extraction, `signoff run signoff/heads.toml -D build=build/csdac8` runs it, and `make test` runs both. Benches of the primitives, section Switch row, describes the two benches. The first, `switch_row.sp`, steers each segment alone to IOUTP on the shared buses and holds the row to the heads' three rows. The second, `embra.benches.drive`, measures the capacitance of each of the 38 switch drives at full scale.

### Results

These are the figures of `signoff run signoff/heads.toml -D build=build/csdac8` with the layout of e81cdde and the configuration of 3a34e24, which names the row's own extraction, after `make dac switch-row-extraction`, on eight cores. The run ended SIGNOFF PASS in 51 s.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| row_compliance | at most 0.098 % | 0.00176 % | ff_hot, segment 18 (B1) |
| row_off_current | at most 980 pA | 474 pA | ss_hot, ss_hot_high and ff_hot |
| row_source_drain | at least 0.15 V | 0.161 V | ss_cold |
| drive_spread | stretch, no limit | 3.21 % | ss_hot |

| Corner | VBC | Lowest NS | Largest shift | IOUTN at full scale | SWP spread | SWN spread |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.830 V | 0.197 V | 0.00170 % | 22.8 pA | 2.25 % | 3.14 % |
| ss_hot | 0.841 V | 0.242 V | 0.00167 % | 474 pA | 3.19 % | 3.21 % |
| ss_hot_high | 0.846 V | 0.247 V | 0.00176 % | 474 pA | 2.13 % | 3.20 % |
| ss_cold | 0.847 V | 0.161 V | 0.00163 % | 22.8 pA | 3.02 % | 3.12 % |
| ff_hot | 0.813 V | 0.246 V | 0.00176 % | 474 pA | 2.00 % | 3.14 % |
| ff_cold | 0.820 V | 0.165 V | 0.00175 % | 22.8 pA | 1.82 % | 3.07 % |
| sf | 0.802 V | 0.197 V | 0.00171 % | 22.8 pA | 2.17 % | 3.16 % |
| fs | 0.858 V | 0.198 V | 0.00169 % | 22.8 pA | 2.35 % | 3.11 % |

The row's NS and VBC match the five heads' own run to the millivolt, so drawing the heads together costs the sources no headroom. The largest shift is always B1's, the 1 uA segment, and it is about five times the head's own 0.00032 %, because B1 steered to IOUTP alone sees the off-side leakage of the other 18 heads on the IOUTP bus. It is still 56 times under the row. At 125 C the off switches leak 24.9 pA each, and all 19 together put 474 pA on IOUTN at full scale, under the 980 pA that one head may leak. At the other corners the figure is ngspice's gmin across the 19 off switches.

### Drive capacitance

At full scale each SWP drive sees an on switch and each SWN drive an off one. These are the 38 capacitances at tt, from the same run.

| Segments | SWP | SWN |
| --- | --- | --- |
| 0 | 6.275 fF | 3.795 fF |
| 1 to 14 | 6.375 fF | 3.795 fF |
| 15 (B8) | 6.398 fF | 3.795 fF |
| 16 (B4) | 6.410 fF | 3.795 fF |
| 17 (B2) | 6.416 fF | 3.795 fF |
| 18 (B1) | 6.419 fF | 3.677 fF |

Segments 1 to 14 agree within 0.04 aF on each side, because their columns are drawn alike. What spread there is comes from the ends of the row. Segment 0's SWP lane is the first lane inside the ring, and segment 18's SWN lane is the last before the VBC spine, so each has a different neighbour on one side. The SWP drives of the binary segments, whose columns are shorter, carry up to 0.044 fF more than the thermometer ones, and we have not traced which wire adds it. At tt the SWP drives span 0.14 fF and the SWN drives 0.12 fF. The largest spread, 3.2 % at ss_hot, is about 0.2 fF, which behind a driver of 5 kOhm moves an edge by about a picosecond.

We checked SWP0 at tt by hand. Its gate is 2 by 0.3 um, and with the model's oxide of 4.148 nm Cox is 8.33 fF/um2, which gives 5.00 fF. The overlap capacitance, 0.245 fF/um on each side of the 2 um gate, adds 0.98 fF, and the 8 capacitors on SWP0 in the row's own extraction add 1.02 fF of wire, so the hand figure is 7.00 fF against the bench's 6.28 fF. The gate's effective length, 0.3 um less twice the model's dlc, brings the hand figure to 6.67 fF, 6 % over the bench. One such nfet simulated alone at the same bias gives 5.26 fF, which with the 1.02 fF of wire is the bench's figure, so the rest of the difference lies in the model's gate charge and not in how the bench reads a net.

The extracted capacitors are Magic's typical values at every corner, so the cap corners do not reach the wires, and `signoff/pending` lists that as `embra:miss:switch_row_wire_corners`.

### Own extraction of the row

`make switch-row-extraction` runs `embra.extraction` on the row, as for the source array (section Own extraction). Magic's run holds 100,239 resistors and 32,498 capacitors, and the own netlist 5,366 resistors and 1,395 capacitors with 1,601 fF in all. We ran the configuration once on `signoff`'s whole extraction of the row, with 62,905 resistors, at commit 9525761, and once on the own one with the configuration of 3a34e24, with the same layout. Every row's figure agrees within 0.011 % at every corner, and each segment's NS within 0.05 mV. The drive capacitances are 0.10 fF lower on the own netlist, because its substrate capacitance no longer counts each coupling capacitor a second time, and the spreads move by up to 0.09 points. The whole run took 191 s on four cores on the whole extraction and 51 s on eight on the own one.

## Block layout

`embra build params/csdac8.toml` draws the whole DAC as `embra_csdac8` from the parts above and prints the box of each part and of the block. `embra.blocks.csdac8_floorplan` stacks the parts as the plan does. The logic row is at the bottom, then the switch-drive channel, the switch row, the drain channel, the bias strip and the source array on top. The block's netlist places the same four parts, the array, the bias, the logic row and the switch row, so LVS compares like with like.

| Region | Width | Height | From y |
| --- | --- | --- | --- |
| logic row, two half rows | 86.00 um | 25.97 um | 0 |
| switch-drive channel, 38 nets | block | 14.68 um | 25.97 um |
| switch row, one tier | 120.86 um | 131.89 um | 40.65 um |
| drain channel, 20 nets, and a 2 um gap | block | 16.68 um | 172.54 um |
| bias strip with the drain lines beside it, and a 2 um gap | 92.35 um | 27.33 um | 189.22 um |
| source array | 134.84 um | 139.81 um | 216.55 um |
| block, with the supply spines on the left | 143.87 um | 356.36 um | |

The block is 51,268 um2 by `embra build`'s box, and `signoff` measures 51,286 um2, against the area stretch row of 40,000 um2 and the plan's estimate of 40,000 to 46,000 um2 (Embra architecture, section Area). The two channels take 4,500 um2 of it, the bias strip's band 3,900 um2 and the supply spines about 3,000 um2, so `signoff/pending` lists the row as `embra:miss:area`.

The array's drain pins sit bunched at its bottom right, 0.7 um apart. The drain lines run straight down on metal 2 past the bias strip, which stands to their left, and spread out to the switch row's NS pins in the drain channel, whose horizontal tracks are metal 3. VBC leaves the bottom of the bias strip's spine on metal 2 and takes its own track to the switch row's VBC pin. VBN and NR cross from their drain lines to the bias strip's spines on metal 4, and VBN goes on to the IREF pin at the block's right edge. The logic row's switch drives leave its top edge on metal 4, and the switch row's drive pins face down on metal 2, so in the switch-drive channel the verticals of the two sides lie on different metals and never meet. `embra.cells.channel` packs each channel's tracks from the left, and where both sides use one metal it puts a rising vertical's track below that of any falling vertical of another net close by.

VSS runs in a 3 um metal 4 spine and VDDA in a 1.5 um metal 2 spine down the block's left edge. The array joins the VSS spine at its one VSS pin, the bias strip and the switch row through straps of their own, and the logic row at the spine's foot. The VSS pin is that foot, so the logic row's current shares no metal with the array's on its way to the pin. VDDA feeds the bias strip's pfet mirror and the switch row's n-well ring, and VDDD is the logic row's own VDD rail.

| Port | Layer | Place |
| --- | --- | --- |
| D[7] to D[0], CLK | metal 2 | bottom edge, on the logic row's pins |
| VSS | metal 4 | foot of the VSS spine, at the left edge beside the logic row |
| VDDA | metal 2 | foot of the VDDA spine, bottom edge |
| VDDD | metal 1 | left end of the logic row's VDD rail |
| IOUTP, IOUTN | metal 3 | left edge, on the switch row's buses |
| IREF | metal 4 | right edge, beside the bias strip |

![embra_csdac8](pictures/embra_csdac8.png)

    python3 -m embra.picture build/csdac8/gds/embra_csdac8.gds embra_csdac8 doc/pictures/embra_csdac8.png --width 640

A narrow array does not set the block's width. In `array_least`, whose array is 49.47 um wide, the bias strip takes its least width and stands out past the array's left edge, and the logic row and the seven-tier switch row are wider than the array. `make test` runs the block of both array range sets through DRC, LVS and extraction, and `tests/test_block_layout.py` checks the floorplan of all three sets.

## Own extraction of the block

`make dac-extraction` runs `python3 -m embra.extraction` on the block with `--capacitance-only logic_row`, and `signoff/csdac8.toml` names the netlist it writes in `extracted`. Everything but the logic row is extracted with resistance and reduced as for the source array (section Own extraction). The logic row's instance is taken out of that run, and a label at each of its port points keeps the node where the block's wires meet it. The floorplan puts top-level metal over every one of those points, and the command fails if one has none. The logic row's cell is then extracted once with Magic's plain extraction, and its devices and capacitors join the network at those nodes. With resistance the logic row alone extracts to about 7,000 resistors, most inside the kit's cells, and no row of the DAC depends on them. The coupling between the logic row's own wires and block wires over it is lost in this split. On the block, the split's plain extractions and Magic's plain extraction of the whole block differ by 0.02 % of the capacitance.

Magic's extresist crashes when two port labels share a net, and it skips a net of gates that has no port. The split therefore runs Magic twice on the block. A plain extraction shows which labels share a net, one label of each net becomes a port, and extresist then runs without aliases. The command prints its counts.

| Netlist | Resistors | Capacitors | Capacitance | Devices |
| --- | --- | --- | --- | --- |
| Magic's run on the block without the logic row | 213,860 | 47,937 | 8,385 fF | 672 |
| the same, each net's substrate capacitance mended | | | 7,310 fF | 672 |
| the logic row, plain extraction | | 4,726 | 547 fF | 658 |
| own extraction of the block | 1,604 | 6,347 | 7,857 fF | 1,330 |
| `signoff`'s whole extraction with resistance | 189,280 | | | 1,330 |

The whole run takes about 50 s on one core. Three weaknesses of the own extraction stay open in `signoff/pending`. Magic numbers extresist's nodes differently on each run of one GDS, and the merging takes its reference node from that order, so the reduced netlist differs slightly from run to run (`embra:miss:extraction_node_order`). After mending, the part with resistance still holds 7,302 fF against 6,456 fF in Magic's plain extraction of the same part (`embra:miss:extraction_substrate_mending`). And the netlist is one for every corner, at Magic's typical wire values (`embra:miss:dac_wire_corners`).

We compared the own extraction once, at tt, with `signoff`'s whole extraction with resistance, which we got by running the configuration with `parasitics = "rc"` and without `extracted`. On the whole extraction the dc bench's 44 codes did not finish within the bench's 20 minutes, and the step bench did not finish within its 30 minutes after its initial operating point. So we ran the dc deck at codes 0, 127, 128 and 255 and a cut step deck on both netlists with ngspice and `signoff`'s `.spiceinit`, on one core each. The cut step deck starts with code 127 latched, lets CLK fall at 5 ns and D move to 128 at 10 ns, and latches 128 at 20 ns, the bench's major carry. Settling is timed as the step bench does, from the rising CLK edge into 0.5 LSB of the value 60 ns later.

| Figure at tt | Own extraction | Whole extraction | Difference |
| --- | --- | --- | --- |
| I(255) into IOUTP | 255.0345 uA | 255.0306 uA | 0.0015 % |
| I(127) into IOUTP | 127.0186 uA | 127.0165 uA | 0.0017 % |
| I(128) into IOUTP | 128.0159 uA | 128.0142 uA | 0.0014 % |
| IOUTP + IOUTN at code 0 | 255.0345 uA | 255.0306 uA | 0.0015 % |
| time of the four dc points, one core | 16 s | 611 s | |
| settling of the cut step deck, IOUTP and IOUTN | 2.48 ns and 2.32 ns | no figure | |

Both netlists ran the same decks, the dc deck as it stood at that time, with bypass on and no node set, and `reltol=1e-5`. The own extraction's currents sit 1.7 to 3.9 nA above the whole extraction's, and the major carry's step from 127 to 128 is 0.99726 uA on the own and 0.99764 uA on the whole extraction, 0.0004 LSB apart. The cut step deck's settling on the own extraction agrees with the full step deck's 2.50 ns at tt in the sign-off run below. On the whole extraction the transient gave no figure. With KLU it stopped at 2 ps on ngspice's "timestep too small", at a node of VSS, and with KLU and `rshunt=1e12` at 4 ps, at IREF. Without KLU its operating point alone took 24 minutes, and the run had not ended when this page was written, so the settling of the two netlists is not compared.

## Block sign-off

`signoff/csdac8.toml` names the block's GDS, its schematic and our own extraction, so DRC and LVS run on the whole layout and every bench on the extracted DAC at the eight corners and over the 40 mismatch samples. `make dac-extraction benches` builds the DAC set, extracts it and netlists the benches, and `signoff run signoff/csdac8.toml -D build=build/csdac8` runs it. `make test` runs both. The configuration sets ngspice's KLU solver. On an early extraction of the block with 3,061 resistors it took the dc bench at tt from 149 s to 77 s on one core.

### Results

These are the figures of `signoff run signoff/csdac8.toml -D build=build/csdac8 -j 6` at 77cd999, after `make dac-extraction benches`, on six cores. The run ended SIGNOFF OPEN in 979 s, with DRC, LVS and extraction passed and every fault caught. Every binding row but settling is met on the extracted DAC.

The dc, mc and step benches return both 2 kOhm loads to VDD, so the outputs sit between VDD less 0.51 V and VDD, above most of the 0.4 V to 1.2 V compliance range. The INL, DNL and settling figures hold for that termination, and were not measured with the outputs inside the range. The compliance rows are the ones that force the outputs to 0.4 V and 1.2 V.

| Row | Limit | Worst on the extracted DAC | Where |
| --- | --- | --- | --- |
| inl | at most 0.5 LSB | 0.0041 LSB | ss_cold |
| dnl | at most 0.5 LSB | 0.0053 LSB | ss_cold |
| inl_mc | at most 0.5 LSB in each of 40 samples | 0.275 LSB | tt, sample 25 |
| dnl_mc | at most 0.5 LSB in each of 40 samples | 0.186 LSB | tt, sample 31 |
| full_scale | at most 2 % | 0.0337 % | ff_hot |
| settling | at most 50 ns | not measured | open, see below |
| compliance | at most 0.25 LSB | 0.145 LSB | ss_hot_high |
| segment_compliance | at most 0.098 % | 0.062 % | ff_cold |
| supply | at most 315 uA | 279.95 uA | ff_cold |
| supply_excess | at most 60 uA | 24.88 uA | ff_cold |
| model_agreement | at most 0.05 LSB | 0.00018 LSB | ss_cold |
| startup | at most 50 us | 4.83 us | ss_cold |
| area, stretch | at most 40,000 um2 | 51,286 um2 | the block's box |
| glitch, stretch | at most 1.0 LSB ns | not measured | open, see below |
| sfdr, stretch | at least 60 dB | not measured | no fft bench yet |

The step bench prints no figures on the extracted DAC, so the settling row stays in `signoff/pending`. The bench changes the code while CLK is low and refuses to print unless both outputs stay within 0.5 LSB of the held code until CLK rises. The latches hold, but a change of the code couples into the switch drives. At tt SWN7 rises 31 mV where the lower half row's metal 4 drives cross the upper half row's code tracks, and the outputs move by up to 16.7 LSB (IOUTN, hold 1 at ff_cold) for about 2 ns before they settle back. With the hold check set aside, `embra.benches.step`'s own figures on the same run's waveforms, with both loads returned to VDD, settle the major carry in 1.98 ns (ff_cold) to 3.48 ns (ss_cold), against the row's 50 ns, and give a glitch of 13.9 to 19.2 LSB ns, against 3.87 to 6.04 LSB ns on the schematic at 091a2b7. Buffering or shielding the drives is the next step (`embra:miss:code_feedthrough`).

| Fault | Row it must fail | On the extracted DAC |
| --- | --- | --- |
| narrow_msb | dnl | 1.61 to 1.95 LSB, worst at ss_cold |
| shorted_cascode | segment_compliance | 1.87 % to 4.64 %, worst at ff_cold |
| shorted_cascode_full_scale | compliance | 0.42 to 0.89 LSB, worst at ff_cold |
| shorted_cascode_all | segment_compliance | 2.44 % to 5.40 %, worst at ff_cold |
| shorted_cascode_all_full_scale | compliance | 4.80 to 11.9 LSB, worst at ff_cold |

Each fault copy is built with Magic and extracted as the design is. The narrowed MSB patch now narrows the 16 units of the segment that turns on at code 128 in the array's layout and in its netlist, and the shorted-cascode patches strap the cascode's drain to its source in the switch row's layout and netlist.

The mirror's copy of IREF, which the standalone mirror misses by 0.364 % at ff_cold on `signoff`'s extraction (`embra:miss:mirror_copy_wiring`), is 0.027 % on the extracted DAC at ff_cold, the dc bench's full-scale error. The standalone mirror's error lies in its VSS wiring. The reference rows' current runs along their tap strip to the ring's sides and then along the ring's 0.5 um bottom side to the one VSS patch in its middle, about 16 ohm a half. In the DAC the reference units sit in the source array, on the same mesh as the segments' units. At code 255 and ff_cold the whole array stands about 3.3 mV above the VSS pin, most of it in the single vias and the metal 4 strap from the array's VSS pin to the spine, and the reference units' sources sit 1.5 uV above the mean of the 255 segment units, which is worth about 0.004 %.

### Simulator settings

In HSPICE mode every point of a dc sweep starts from nothing, and on the extracted DAC some points settled with VBN a fraction of a millivolt low and the full scale up to 2.2 uA short, while the guard of 1 % on IOUTP + IOUTN let them through. The dc, mc and compliance decks now start IREF, the array's VBN, near its answer and turn bypass off. Benches of embra_csdac8, section dc, gives the runs that showed it.
