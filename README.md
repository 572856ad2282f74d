# Embra

Embra draws current-mode circuits for the SkyWater SKY130 process. One parameter set gives every view of a cell: a Magic Tcl script that draws its layout, a SPICE subcircuit for LVS and simulation, and an xschem symbol. Each cell has its own files, and blocks are built from those cells so that a chip can reuse them unchanged. The first block is `embra_csdac8`, an 8-bit segmented current-steering DAC. This release holds the primitives it is drawn from, its bias, the sizing of its segment stack and its behavioural model.

## Set-up

```
python3 -m pip install -e ".[test]"
make
```

The first command installs the package with its test extra, and the second builds every cell of `params/primitives.toml` into `build/`. The test command is `make test`, which runs the pytest cases, the guard ring's own check, the three sign-off runs of the primitives and the mirror's range runs. CI runs `bash .ci/run`, which installs the package, prints `signoff/pending` and calls `make test`.

## Tools

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners, committed views |
| Magic | draws each cell from its Tcl script and writes `.mag` and GDS |
| ngspice, Netgen, KLayout | run by `signoff` for benches, LVS and DRC |
| xschem | reads the symbols |

The process kit is sky130A under `$PDK_ROOT`. A cell is signed off only when `signoff run` ends with the line `SIGNOFF PASS`. A last line of SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, and it is not a sign-off.

## Cells

| Cell | What it is | Ports |
| --- | --- | --- |
| `guard_ring` | a p+ tap ring in the substrate and an n+ tap ring in an n-well around an inner box, with li and metal 1 over the whole ring and contacts along every side | VSS, VDD |
| `unit_cell` | k unit nfets in parallel under one cascode, and a differential switch pair | IOUTP, IOUTN, VBN, VBC, SWP, SWN, VSS, VDD |
| `cc_array` | a common-centroid array of unit nfets from a segment map, with a full ring of dummy units | G, D1 to Dn, VSS, VDD |
| `mirror` | the DAC's bias: a cascoded reference stack that sets VBN from IREF, a copy into a pfet mirror that feeds a diode-connected VBC branch, and a MOS capacitor on each bias line | VBN, VBC, VSS, VDD |

Every cell that holds devices sits inside its own guard ring, placed as a subcell named `guard_ring_CELL`. The p+ ring is VSS, and the n-well ring is VDD. In `cc_array` each segment's drains are one port, all gates are G, sources are VSS, and dummies and spares (segment 0) have gate, drain and source on VSS.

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

The nfets stand in rows from the bottom, each with a p+ tap directly below it that runs into the guard ring, and the two pfet rows stand above them in an n-well ring of their own, `guard_ring_mirror_nwell`, an n+ tap ring on VDD. Every other net runs to a metal 3 spine at the right. A device wider than 14 um is drawn as several rows whose widths add up to its own, so that no diffusion lies more than 15 um from a tap, and its netlist holds the same rows.

`embra build PARAMS --out DIR` writes `DIR/tcl/`, `DIR/spice/` and `DIR/xschem/` for each cell, then runs Magic to write `DIR/mag/` and `DIR/gds/`. A parameter set that is wrong in any way stops with one message before anything is written. The symbols in `xschem/` are committed for other teams, and `signoff` compares them with the ones just built.

## Sizing and the behavioural model

| Command | What it does |
| --- | --- |
| `embra fit-mismatch FILE` | fits the unit nfet's mismatch coefficients from pairs simulated in ngspice, and writes them (`params/mismatch/nfet_01v8.toml`) |
| `embra size PARAMS` | chooses the unit for the set's target sigma, then the cascode and the mirror's branch device from a segment simulated at 125 C, and writes them into the set |
| `embra model CURRENTS` | reads a bench's written currents (the 21 short-form codes or all 256) and prints INL, DNL, the model error and the FFT figures |

`doc/sizing.md` explains the mismatch model, after the thesis, section III.4.5.2, and gives the run that sized `params/csdac8.toml`. The behavioural model, `embra.model`, takes the 19 segment weights from code differences, never from segments measured alone.

## Parameter sets

A parameter set is a TOML file. Lengths are in um and lie on the 5 nm grid, and device widths and lengths on a 10 nm grid.

| Key | Meaning |
| --- | --- |
| `kit` | `sky130A`, the only kit Embra draws for |
| `unit`, `cascode`, `switch` | `w`, `l` and `fingers` of each device; the cascode's fingers are per unit of weight |
| `guard_ring` | `width` of each tap ring and `clearance` from the content |
| `[[cell]]` | `name`, `kind` and the kind's own keys: `inner` for a ring, `units` and `rows` for a unit cell, `map` and `counts` for an array, and `reference`, `copy`, `rows` and the device tables `pfet`, `branch` and `decoupling` for a mirror |
| `sizing` | optional targets of `embra size`: `sigma_pct`, `unit_ratio` (W/L), `unit_current_ua`, `source_v` and the `coefficients` file |

Device lengths run from the kit's least length to 20 um, where the kit's ngspice models end.

`params/primitives.toml` is the default set. `params/csdac8.toml` is the DAC's set, whose unit, cascode and branch sizes `embra size` wrote. `tests/cases/params/rebuild.toml` changes every size. CI signs off all three. The sets `tests/cases/params/mirror_*.toml` take the mirror to the ends of its range: least sizes with one reference unit, 20 um lengths, many fingers and rows, and devices wider than one row inside a wide ring.

## Sign-off

`signoff/primitives.toml` signs off the primitives at the eight corners of the DAC's specification, on the default set, with `-D params=rebuild -D build=build/rebuild` on the rebuild set, and with `-D params=csdac8 -D build=build/csdac8` on the DAC's set. Its benches, of the unit cell, the array and the mirror, are described in `benches/README.md` with their latest results. `tests/cases/signoff/mirror_range.toml` signs off the mirror on each range set, which `make range` builds into `build/range/SET`, with a bench of its own that shows the bias loop closing.

`signoff` refuses LVS of a cell whose schematic holds no device, and the standalone guard ring holds none. Until that changes, `embra check-ring GDS CELL` stands in for it. It extracts the cell with Magic and passes only when the extraction holds no device and VSS and VDD are two different nets. `make test` runs it on the three parameter sets.

`signoff/csdac8.limits.toml` is the DAC's locked specification. What is not met yet is listed in `signoff/pending`, one row each with its reason.
