# embra_csdac8

`embra_csdac8` is Embra's 8-bit segmented current-steering DAC. Fifteen thermometer segments of 16 LSB and binary segments of 8, 4, 2 and 1 LSB sink their current into IOUTP or IOUTN, and every segment is built from 1 uA unit sources in one common-centroid array (Embra architecture, sections The DAC and Current sources). This page covers the block's schematic and its array.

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

The block holds four parts.

| Part | Subcircuit | What it is |
| --- | --- | --- |
| source array | `csdac8_array` | 272 unit nfets on the drains NT1 to NT15, NB8, NB4, NB2, NB1 and NR of the map below, gates on VBN, and the spare and a ring of 70 dummy units on VSS |
| bias | `csdac8_bias` | the `mirror` cell without its reference units, which sit in the array on NR, so that VBN is taken from the array's own units |
| heads | `head_16` to `head_1` | 19 switch heads, each a cascode of its weight over a switch pair, on its segment's drain net |
| logic row | `logic_row` | the decoder and the 19 latches, whose segment s drives the head of the s-th segment of the switching order, then B8 to B1 |

IREF is the array's VBN net, so the reference current flows straight into the cascoded reference stack. No element of the block is ideal, and no subcircuit of ours carries `m=`. The `[block]` table names the block, the array shape `[16, 17]`, which must be that of the computed map, one ring of dummy units, and the set's mirror and logic row cells. The set must also hold a head of each weight. A bad table stops `embra build` with one message and writes nothing.

The schematic's benches and their results are in Benches of embra_csdac8.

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
