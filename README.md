# Embra

Embra draws current-mode circuits for the SkyWater SKY130 process. One parameter set gives every view of a cell: a Magic Tcl script that draws its layout, a SPICE subcircuit for LVS and simulation, and an xschem symbol. Each cell has its own files, and blocks are built from those cells so that a chip can reuse them unchanged. The first block is `embra_csdac8`, an 8-bit segmented current-steering DAC. This release holds the DAC laid out whole, the primitives it is drawn from, its bias, the sizing of its segment stack and its behavioural model.

## Set-up

```
python3 -m pip install -e ".[test]"
make
```

The first command installs the package with its test extra, and the second builds every cell of `params/primitives.toml` into `build/`. The test command is `make test`, which runs the pytest cases, the logic row's Icarus check, the guard ring's own check, the three sign-off runs of the primitives, the heads' and switch row's run, the source array's extracted run, the DAC's run on its own extraction and the range runs of the mirror, the logic row, the rings, the source array with its switch row, bias strip and whole block, the head sweep and the unit cell. CI runs `bash .ci/run`, which installs the package, prints `signoff/pending` and calls `make test`.

`make release` runs every configuration under `signoff/` in its release form with `signoff run ... --release`, where an open item fails. The DAC's dc bench then sweeps all 256 codes. It fails while `signoff/pending` holds rows, and so it fails today.

## Tools

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners, committed views |
| Magic | draws each cell from its Tcl script and writes `.mag` and GDS |
| ngspice, Netgen, KLayout | run by `signoff` for benches, LVS and DRC |
| xschem | reads the symbols |
| Icarus Verilog | simulates the logic row's netlist against its behavioural model |

The process kit is sky130A under `$PDK_ROOT`. A cell is signed off only when `signoff run` ends with the line `SIGNOFF PASS`. A last line of SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and it is not a sign-off.

## Cells

| Cell | What it is | Ports |
| --- | --- | --- |
| `guard_ring` | a p+ tap ring in the substrate and an n+ tap ring in an n-well around an inner box, with li and metal 1 over the whole ring and contacts along every side | VSS, VDD |
| `unit_cell` | k unit nfets in parallel under one cascode, and a differential switch pair | IOUTP, IOUTN, VBN, VBC, SWP, SWN, VSS, VDD |
| `unit_cell` with `sources = false` | a head of the switch row: a cascode of k units' fingers over a differential switch pair, whose source NS comes from the unit source array | IOUTP, IOUTN, NS, VBC, SWP, SWN, VSS, VDD |
| `cc_array` | a common-centroid array of unit nfets from a segment map, with a full ring of dummy units and a VSS mesh on metal 1 and metal 2 | G, D1 to Dn, VSS, VDD |
| `mirror` | the DAC's bias: a cascoded reference stack that sets VBN from IREF, a copy into a pfet mirror that feeds a diode-connected VBC branch, and a MOS capacitor on each bias line | VBN, VBC, VSS, VDD |
| `logic_row` | the DAC's decoder and its 19 retiming latches, in two half rows of the kit's sky130_fd_sc_hd cells | D0 to D7, CLK, SWP0 to SWP18, SWN0 to SWN18, VDD, VSS |

A unit cell is one column of `embra.cells.head`, the code that also draws the DAC's switch row. The switch pair sits at the bottom, upside down so that its gates face the logic row below, and the cascode's `units` x `cascode.fingers` fingers are folded above it, `fold` fingers to a row, or all in one row where `fold` is left out. A unit cell puts its `rows` rows of unit sources on top. Every device row has a p-tap strip on VSS below it and above it, across the cell's whole width and into the ring, so the farthest point of a row lies half its width and about 0.7 um from a tap. `embra build` refuses, with one message, a unit, cascode or switch width that would put that point beyond the 14.915 um to which Magic's full rules grow the p-tap contacts for LU.2. The widest is 28.39 um for the cascode, 28.40 um for the switch and 28.79 um for the unit. We drew a head of 16 cascode fingers in one row around the check, once at the widest cascode and once 0.11 um wider, and ran `signoff run --only drc` on both. The widest passed, and the wider one failed LU.2 along the middle of its row, so the check's limit is Magic's. The column's vertical nets run on metal 2 lanes beside it, NS and SWP on its left and NC and SWN on its right. IOUTP and IOUTN are metal 3 buses over the switch row that leave the ring on the left. Each row's gate strip runs the cell's width to a metal 2 spine on the right, VBC for the cascode and VBN for the units, and the spines and NS end in pins on the top edge, SWP and SWN on the bottom edge.

A unit cell without its sources draws no unit rows. The DAC's set draws one such head for each weight, `head_16`, `head_8`, `head_4`, `head_2` and `head_1`, with one cascode finger to a row. These are their outlines in the GDS that `make dac` writes, whose areas `signoff run signoff/heads.toml -D build=build/csdac8` reports.

| Head | Cascode fingers | Width | Height | Area |
| --- | --- | --- | --- | --- |
| `head_16` | 16 | 11.06 um | 131.89 um | 1,459 um2 |
| `head_8` | 8 | 11.06 um | 70.05 um | 775 um2 |
| `head_4` | 4 | 11.06 um | 39.13 um | 433 um2 |
| `head_2` | 2 | 11.06 um | 23.67 um | 262 um2 |
| `head_1` | 1 | 11.06 um | 15.94 um | 176 um2 |

Every cell that holds devices of our own sits inside its own guard ring, placed as a subcell named `guard_ring_CELL`. The p+ ring is VSS, and the n-well ring is VDD. Each side of a ring carries one contact strip along its middle. The strips of the left and right sides stop 0.19 um short of those of the top and bottom, the mcon spacing, because Magic centres the cuts in each strip and a cut may reach either end of it. With the licon spacing of 0.17 um there, rings of some sizes failed DRC at their corners. In `cc_array` each segment's drains are one port, all gates are G, sources are VSS, and dummies and spares (segment 0) have gate, drain and source on VSS.

`cc_array` draws every row with a p-tap bar under its source bars, run into the ring at both ends, and a metal 3 track for G along the row's gate strips, with a via stack on each unit's strip. The drain tracks of the row's segments run below G, one for each segment, and each unit's drain strap drops to its track on a metal 2 stub in the gap to its right. The gap to each unit's left holds a metal 2 VSS strap that runs the whole height of the array with a via onto every row bar, so the row bars and the straps form a mesh. Over the outer ring of dummy units and the ring's left, bottom and top sides lies a solid metal 2 frame on vias to both. The frame's sides keep 0.28 um from the nearest drain stub, the spacing that metal 2 wider than 3 um needs (met2.3b). The tracks end on metal 2 spines at the right, inside the ring, where the ports are labelled. The DAC's source array is drawn by the same code with its own net names and a p+ ring alone, and its spines run down through the ring to pins on the bottom edge (embra_csdac8, section Source array layout).

In `mirror`, IREF is sourced into VBN from outside. The reference stack is `reference` units over a cascode with the cascode's fingers for each unit, and VBN is taken from the cascode's drain. A copy of `copy` units with no cascode sinks the current of a 1:1 pfet mirror, whose output feeds VBC through a diode-connected cascode device over the branch's source device. The inner nets are NR (reference sources), PD (the pfet gates) and NB (branch).

| Device | Size | Drain | Gate | Source |
| --- | --- | --- | --- | --- |
| reference units | `unit`, `reference` x `unit.fingers` fingers | NR | VBN | VSS |
| reference cascode | `cascode`, `reference` x `cascode.fingers` fingers | VBN | VBC | NR |
| copy units | `unit`, `copy` x `unit.fingers` fingers | PD | VBN | VSS |
| pfet diode | `pfet` | PD | PD | VDD |
| pfet output | `pfet` | VBC | PD | VDD |
| VBC cascode | `cascode`, `copy` x `cascode.fingers` fingers | VBC | VBC | NB |
| branch source | `branch` | NB | VBC | VSS |
| decoupling | `decoupling`, one on VBN and one on VBC | VSS | VBN or VBC | VSS |

The mirror is drawn as a wide, low strip, because it stands between the source array and the switch row. Each nfet row stands on a p+ tap strip that runs into the guard ring, and a row whose source is not on VSS stands one strip higher. The reference units and the reference cascode are each drawn in `rows` rows. The pfets form one block in an n-well ring of their own, `guard_ring_mirror_nwell`, an n+ tap ring on VDD, with the output and the diode pfets side by side. The rows and the pfet block pack side by side into shelves, and two shelves share a channel between them that holds a metal 2 track for each net. Each terminal reaches its net's track on a metal 3 jumper, which rises from a via over its device, or beside the device where it is too narrow. Where a jumper rising from the lower shelf would meet one falling from the upper shelf, the rising one's net takes the lower track, and where no order of the tracks keeps every such pair apart, the lower shelf gets a channel of its own. A net whose tracks lie in more than one channel joins them on a metal 3 spine at the right. VBN and VBC are labelled on their spines, or on their tracks where they have no spine, and the n-well ring reaches VDD on a track of its own across the p+ ring. A device wider than 14 um is drawn as several rows whose widths add up to its own, so that no diffusion lies more than 15 um from a tap, and its netlist holds the same rows.

We try many packings and take, of those no wider than the mirror's `width`, one with the fewest shelves, and of those the smallest. A set without `width` asks for 150 um, about the width of the source array, or for the least width that holds the widest row where that is more. A `width` under that least stops the build, and the message gives the least.

These are the mirror's outlines in the GDS that `make all rebuild` writes, whose areas `signoff run signoff/primitives.toml --only drc,lvs,pex` reports as mirror.area_um2 on each set. The default set's diffusion alone takes 2,185 um2, which `python3 tests/cases/studies/mirror_diffusion.py build/gds/mirror.gds` reads from the GDS that `make all` writes at commit 5190fc8, so a bias strip much smaller than the default mirror needs smaller devices, as the rebuild set has.

| Set | Width | Height | Area |
| --- | --- | --- | --- |
| default | 149.57 um | 26.77 um | 4,004 um2 |
| rebuild | 95.23 um | 21.45 um | 2,043 um2 |

`embra build PARAMS --out DIR` writes `DIR/tcl/`, `DIR/spice/` and `DIR/xschem/` for each cell, then runs Magic to write `DIR/mag/` and `DIR/gds/`. A parameter set that is wrong in any way stops with one message before anything is written. The symbols in `xschem/` are committed for other teams, and `signoff` compares them with the ones just built.

## Logic row

The logic row retimes the code and drives the DAC's 19 switch pairs. Its column plan, `embra.cells.logic_row`, places one column of sky130_fd_sc_hd cells for each segment, and every netlist of the row is written from it. Segments 0 to 14 are the thermometer segments in turn-on order, and segments 15 to 18 take D3, D2, D1 and D0. Each segment ends in a dlxbp_1 latch whose GATE is CLK through a clkbuf_4, so the latch passes its input while CLK is high and holds it while CLK is low. Its Q drives SWP and its Q_N drives SWN.

| Port | Direction | Description |
| --- | --- | --- |
| D0 to D7 | input | the code |
| CLK | input | latches pass the code while high and hold it while low |
| SWP0 to SWP18 | output | Q of each segment's latch |
| SWN0 to SWN18 | output | Q_N of each segment's latch |
| VDD, VSS | supply | the row's supply and ground |

Hold the code for a while after CLK falls. The latches of D0 to D3 take D directly, while CLK reaches their GATE only through the clkbuf_4, so a change of D at the falling edge of CLK can still pass into them. The row's bench gave a hold of 465 ps at ss_cold on the extracted row in the CI run of 77cd999 (`code_hold` in Benches of the primitives, section Results). The DAC's setup and hold times at its own pins are not characterised yet, and its benches change D 5 ns after CLK falls and 10 ns before it rises.

Two 2-to-3 thermometer decoders split the MSB nibble D[7:4]. On D7 and D6, an or2 gives R1, an and2 gives R3, and a buf_1 gives R2 from D7. On D5 and D4, the same gates give C1, C3 and C2. The buffers give the middle outputs about the delay of the other two. A conb_1 gives HI and LO, which stand for R0 and C0, always true, and for R4, never true. Thermometer segment s is on when D[7:4] is at least s + 1, and its a21o gate computes (A1 and A2) or B1 from these signals.

| Segment | On from D[7:4] | A1 | A2 | B1 |
| --- | --- | --- | --- | --- |
| 0 | 1 | HI | C1 | R1 |
| 1 | 2 | HI | C2 | R1 |
| 2 | 3 | HI | C3 | R1 |
| 3 | 4 | R1 | HI | R2 |
| 4 | 5 | R1 | C1 | R2 |
| 5 | 6 | R1 | C2 | R2 |
| 6 | 7 | R1 | C3 | R2 |
| 7 | 8 | R2 | HI | R3 |
| 8 | 9 | R2 | C1 | R3 |
| 9 | 10 | R2 | C2 | R3 |
| 10 | 11 | R2 | C3 | R3 |
| 11 | 12 | R3 | HI | LO |
| 12 | 13 | R3 | C1 | LO |
| 13 | 14 | R3 | C2 | LO |
| 14 | 15 | R3 | C3 | LO |

`logic_row` is drawn from the column plan in `embra.cells.logic_row`, one column for each segment at the set's `pitch`. The gate row at the bottom holds a thermometer segment's a21o gate, or in the four binary columns the decoders' and2, buf_1 and or2 gates, the tie cell and the clock buffer. The latch row stands upside down on it, so that the two rows share the VDD rail and one n-well. Every row of a column starts with a tap cell, a column wider than 10 um takes a second one, and decap and fill cells close every gap, so the rails and the n-well run unbroken along the row. Magic places the kit's cells by reference from `$PDK_ROOT`, and no kit file is copied.

Each logic pin is reached by an mcon and a via1 stacked on its li1, and leaves on a vertical metal 2 stub. The row is drawn in two half rows, one above the other, so that it fits under the DAC's source array. Columns 0 to 9 stand in the lower half row and columns 10 to 18 in the upper one, shifted right by half a pitch, rounded down to a whole site. Each half row is a gate row with its latch row upside down on it, over a channel of its own. A net that joins two pins or more of a half row runs on a metal 3 track in that channel, and nets share tracks by left-edge packing. The 17 nets with pins in both halves, the code, CLK, CLKB, HI and the decoder's rows and columns, are joined on metal 4 between the two channels. The gate row's cells stand five sites into their column, so that their stubs keep 0.42 um from the latch's GATE and D stubs, which pass down beside them, and the build stops if any two stubs or metal 4 lines of different nets come closer than their rules allow.

Every SWP and SWN output steps up from a short metal 2 stub to metal 4 inside its latch row and leaves at the top edge on metal 4, where the switch-drive channel of the DAC meets it. The lower half row's outputs cross the upper half row on metal 4. All 38 lines start at the same height, so each drive carries about the same metal. D0 to D7 and CLK leave on metal 2 at the bottom edge. At each end of the row a metal 2 strap joins the four VSS rails and a second one the two VDD rails. VSS is labelled on the left strap and VDD on the left end of a VDD rail. The row's VSS is its own, and the DAC joins it to the analog VSS at one point.

These are the row's outlines from `embra build`. The width is ten pitches and 3.2 um of straps, and the height is the two half rows over their channels.

| Set | Pitch | Width | Height | Area |
| --- | --- | --- | --- | --- |
| `logic_least` | 7.36 um | 76.80 um | 25.32 um | 1,945 um2 |
| default and DAC | 8.28 um | 86.00 um | 25.97 um | 2,233 um2 |
| rebuild | 9.2 um | 95.20 um | 25.32 um | 2,410 um2 |
| `logic_two_taps` | 10.58 um | 109.00 um | 25.97 um | 2,831 um2 |
| `logic_widest` | 19.32 um | 196.40 um | 24.02 um | 4,718 um2 |

The row has three Verilog files. `verilog/logic_row_model.v` is the behavioural model, which owes nothing to the plan. `verilog/logic_row.v` is the structural netlist, one kit cell for each placement of the plan with taps and fillers, written by `embra verilog PARAMS --out FILE` from the set's `logic_row` cell. Its first line names the command, and the file is not to be edited. The committed one is written from `params/csdac8.toml`. The netlist has no power pins. In the kit's latch primitive with power pins the table row for VPWR rising with D low is commented out, so in Icarus a latch that powers up transparent with D low stays x. `verilog/logic_row_check.v` is the bench that compares the netlist with the model.

`embra check-logic NETLIST` compiles the netlist in Icarus with the kit's own models (`primitives.v` and `sky130_fd_sc_hd.v`, with FUNCTIONAL and UNIT_DELAY=#1 defined), the behavioural model and the bench, and runs it with vvp. In static mode CLK is held high and each of the 256 codes is applied and compared. In hold mode CLK goes low and D moves to the next code, which must not reach the outputs, and then CLK rises and it must. The codes run 0, 255, 1, 254 and so on, so every code follows a different one. An output that is x or z fails. The check passes only when the simulation prints nothing but its summary, `logic-check: static 256 codes, hold 256 codes, 0 mismatches`. The bench stops the run and fails the check when it has not ended after 100,000 ns of simulated time, about ten times the 10,240 ns of a normal run, or after 100,000 changes of the outputs, against the 512 of a normal run. The second count catches a loop with no delay, in which simulated time never moves. `make icarus` runs it on `verilog/logic_row.v` in under a second, and `make test` includes it. The planted bug `tests/faults/swap_thermometer.patch` swaps the outputs of segments 4 and 5, and its test expects a mismatch.

## Sizing and the behavioural model

| Command | What it does |
| --- | --- |
| `embra fit-mismatch FILE` | fits the unit nfet's mismatch coefficients from pairs simulated in ngspice, and writes them (`params/mismatch/nfet_01v8.toml`) |
| `embra size PARAMS` | chooses the unit for the set's target sigma, then the cascode and the mirror's branch device from a segment simulated at 125 C, and writes them into the set |
| `embra model CURRENTS` | reads a bench's written currents (the 21 weight codes or all 256) and prints INL, DNL, the model error and the FFT figures |
| `embra array-map PARAMS` | computes the map of the DAC's unit source array and its thermometer segments' turn-on order, checks every centroid, and prints both with their INL and DNL under linear and quadratic gradients |

`doc/sizing.md` explains the mismatch model, after the thesis, section III.4.5.2, and gives the run that sized `params/csdac8.toml`. The behavioural model, `embra.model`, takes the 19 segment weights from code differences, never from segments measured alone. The array's map and the thermometer segments' turn-on order are in embra_csdac8, section Array map and switching order.

## Parameter sets

A parameter set is a TOML file. Lengths are in um and lie on the 5 nm grid, and device widths and lengths on a 10 nm grid.

| Key | Meaning |
| --- | --- |
| `kit` | `sky130A`, the only kit Embra draws for |
| `unit`, `cascode`, `switch` | `w`, `l` and `fingers` of each device; the cascode's fingers are per unit of weight |
| `guard_ring` | `width` of each tap ring and `clearance` from the content |
| `[[cell]]` | `name`, `kind` and the kind's own keys: `inner` for a ring, `units`, `rows`, an optional `sources` and an optional `fold` for a unit cell (`sources = false` draws a head and takes no `rows`, and `fold` is the most cascode fingers in one row), `map` and `counts` for an array, `reference`, `copy`, `rows`, the device tables `pfet`, `branch` and `decoupling` and an optional `width` in um for a mirror, and `pitch` in um for a logic row, a whole number of 0.46 um sites from 7.36 um to 19.32 um |
| `sizing` | optional targets of `embra size`: `sigma_pct`, `unit_ratio` (W/L), `unit_current_ua`, `source_v` and the `coefficients` file |

Device lengths run from the kit's least length to 20 um, where the kit's ngspice models end.

`params/primitives.toml` is the default set. `params/csdac8.toml` is the DAC's set, whose unit, cascode and branch sizes `embra size` wrote. `tests/cases/params/rebuild.toml` changes every size. CI signs off all three. The sets `tests/cases/params/mirror_*.toml` take the mirror to the ends of its range: least sizes with one reference unit, 20 um lengths, many fingers and rows, and devices wider than one row inside a wide ring. Three more take its `width` to its ends and through the channel's cases: the many-finger mirror at its least width (`mirror_narrow`), the default mirror in one shelf 1,000 um wide (`mirror_flat`), and a 100 um strip with the pfet block in an upper shelf and a shelf that takes a channel of its own (`mirror_split`). The sets `tests/cases/params/logic_*.toml` take the logic row to its least pitch (`logic_least`), to a pitch that needs a middle tap in every column (`logic_two_taps`) and to its widest pitch (`logic_widest`). The sets `ring_a` and `ring_b` are the default set with another ring width, clearance and standalone inner box, 0.6 um, 0.65 um and 12.35 by 4.4 um, and 1.0 um, 0.3 um and 2.27 by 19.795 um. The sweep sets `ring_sweep_least`, `ring_sweep_0p6` and `ring_sweep_1p0`, which `tests/cases/ring_sweep.py` writes, each hold 72 standalone rings of one width (the least, 0.29 um, then 0.6 um and 1.0 um) at the least clearance, whose sides grow 5 nm at a time through 0.36 um, the pitch of the contact cuts. The sets `array_least` and `array_fingers` are the DAC's set with another unit and ring, the least unit of 0.42 by 0.15 um with the least ring of 0.29 um and 0.3 um, and a unit of three 3 by 1 um fingers with a ring of 0.7 um and 0.8 um, so that the source array is drawn away from the DAC's unit.

## Sign-off

`signoff/primitives.toml` signs off the primitives at the eight corners of the DAC's specification, on the default set, with `-D set=rebuild -D params=rebuild -D build=build/rebuild` on the rebuild set, and with `-D set=csdac8 -D params=csdac8 -D build=build/csdac8` on the DAC's set. `set` names the run and `params` the benches' decks, which take IREF from the set's unit count. Its benches, of the unit cell, the array, the mirror and the logic row, are described in `benches/README.md` with their latest results. `signoff/heads.toml` signs off the DAC set's five heads and its switch row with `-D build=build/csdac8`, because the other sets draw none, the row on our own extraction, which `make switch-row-extraction` writes, and it compares their committed symbols, which `signoff/primitives.toml` leaves out. `tests/cases/signoff/head_sweep.toml` runs the four sets of the head sweep, which `tests/cases/head_sweep.py` writes, through DRC and LVS. Between them they take the cascode's length and its fingers to a row to both ends, the widest cascode and switch that LU.2 allows, and the least and a wide ring. `tests/cases/signoff/unit_cell_range.toml` does the same for the unit cell of `unit_cell_lu2`, the set that the plan's review reported for LU.2. `tests/cases/signoff/mirror_range.toml` signs off the mirror on each range set, which `make range` builds into `build/range/SET`, with a bench of its own that shows the bias loop closing. `tests/cases/signoff/logic_range.toml` signs off the logic row on its range sets in the same way. Its bench holds CLK high, so that every latch is transparent, sweeps sixteen codes that give every value of both nibbles, and counts the switch outputs that are not at their rail. The two ring sets `ring_a` and `ring_b` have the default sizes, so `signoff/primitives.toml` signs them off whole with the default decks (`-D set=ring_a -D params=default`). `tests/cases/signoff/ring_sweep.toml` signs off each sweep set. Its bench puts every ring of the set between VDD and VSS and shows that none joins them, and its fault `tests/faults/corner_gap.patch` narrows the rings' corner gaps to licon.2 alone and must fail DRC. `make test` runs all of these.

`signoff/csdac8_array.toml` signs off the DAC's source array, `csdac8_array`, as a block of its own, extracted with resistance, with `-D build=build/csdac8`. Its netlist is our own extraction, which `make array-extraction` writes with `python3 -m embra.extraction`, Magic's network with its resistors reduced to what the devices need (embra_csdac8, section Own extraction). Its bench biases the array with the DAC's bias cell and reads the 19 segment currents at the eight corners and in 40 mismatch samples (embra_csdac8, section Source array sign-off). `tests/cases/signoff/array_range.toml` runs the array, switch row, bias strip and whole block of each array range set through DRC, LVS and extraction with `--only drc,lvs,pex`, because the bench's rows hold for the DAC's unit alone, so those runs end SIGNOFF PARTIAL.

`signoff/csdac8.toml` signs off the DAC block, `embra_csdac8`, laid out whole, with DRC and LVS of the block and its benches on our own extraction, which `make dac-extraction` writes with `python3 -m embra.extraction --capacitance-only logic_row`: resistance everywhere but in the logic row, whose kit cells get capacitance alone (embra_csdac8, sections Block layout and Own extraction of the block). `make signoff-dac` builds the DAC set, extracts it, netlists the DAC's bench schematics under `xschem/benches/` into `build/benches/` with `make benches`, and runs it, and `make test` runs it too. Its dc bench has a short form, which CI runs, and a release form, chosen with `-D form=release` (`make signoff-dac FORM=release`). Its dc, mc, step, compliance and start-up benches, their post scripts in `embra.benches`, its three planted faults (five entries, one for each row a fault must fail), which are drawn by Magic and extracted as the design is, and their results are in Benches of embra_csdac8 and in embra_csdac8, section Block sign-off. `doc/ci_budget.md` gives the time of each part of CI on two cores.

`signoff` refuses LVS of a cell whose schematic holds no device, and a standalone guard ring holds none. Until that changes, `embra check-ring GDS CELL` stands in for it. It extracts the cell with Magic and passes only when the extraction holds no device and VSS and VDD are two different nets. `make test` runs it on the standalone ring of every set that has one and on every ring of the sweep.

`signoff/csdac8.limits.toml` is the DAC's locked specification. What is not met yet is listed in `signoff/pending`, one row each with its reason.
