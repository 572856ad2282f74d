import re
import shutil
from collections import defaultdict
from pathlib import Path

import pytest

from embra import build, extraction, geometry, netlist, params

CASE = Path(__file__).parent / "cases" / "extraction"


def reduced(folder, out, tolerance=extraction.TOLERANCE):
    extraction.extract(folder, "top", CASE / "top.spice", out, tolerance, report=lambda line: None)
    resistors, capacitors = {}, {}
    lines = out.read_text().splitlines()
    for line in lines:
        words = line.split()
        if words[0][0] in "RC":
            (resistors if words[0][0] == "R" else capacitors)[frozenset(words[1:3])] = float(words[3])
    return lines, resistors, capacitors


def copy_case(tmp_path, change=None):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    if change:
        text = (folder / "flat.spice").read_text()
        (folder / "flat.spice").write_text(change(text))
    return folder


@pytest.mark.parametrize("tolerance", [0, extraction.TOLERANCE])
def test_series_and_parallel_resistance_is_kept_exactly(tmp_path, tolerance):
    lines, resistors, _ = reduced(CASE, tmp_path / "top.spice", tolerance)

    # 100 + 120 + 80 ohms in series, and two 50 ohm resistors in parallel before 10 ohms
    assert resistors == pytest.approx({frozenset({"A", "A__t0"}): 300, frozenset({"B", "B__t0"}): 400,
                                       frozenset({"VSS", "VSS__t0"}): 35}, rel=1e-9)
    assert lines[1] == ".subckt top B A VSS"
    assert lines[2].split()[:6] == ["X0", "A__t0", "B__t0", "VSS__t0", "VSS", "sky130_fd_pr__nfet_01v8"]


def test_every_capacitor_moves_to_a_node_of_its_own_net(tmp_path):
    _, _, capacitors = reduced(CASE, tmp_path / "top.spice")

    assert sum(capacitors.values()) == pytest.approx(6.5e-15)
    assert capacitors[frozenset({"A", "VSS"})] == pytest.approx(2e-15)
    assert capacitors[frozenset({"A__t0", "VSS"})] == pytest.approx(1e-15)
    assert capacitors[frozenset({"B__t0", "VSS__t0"})] == pytest.approx(3e-15)


def test_a_garbled_line_fails_with_its_place(tmp_path):
    folder = copy_case(tmp_path, lambda text: text.replace("R4 label2x label2x.n0 50", "R4 label2x label2x.n0 fifty"))

    with pytest.raises(extraction.ExtractionError, match=r"flat.spice:8: cannot read the resistor 'R4"):
        extraction.extract(folder, "top", CASE / "top.spice", tmp_path / "top.spice", report=lambda line: None)


def test_an_unknown_line_fails(tmp_path):
    folder = copy_case(tmp_path, lambda text: text.replace("R6 ", "Z6 "))

    with pytest.raises(extraction.ExtractionError, match="cannot read 'Z6"):
        extraction.extract(folder, "top", CASE / "top.spice", tmp_path / "top.spice", report=lambda line: None)


def test_a_missing_file_fails_with_a_message(tmp_path, capsys):
    status = extraction.main([str(tmp_path / "none.gds"), "top", str(CASE / "top.spice"), str(tmp_path / "top.spice")])

    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    with pytest.raises(extraction.ExtractionError, match="cannot read .*none.spice"):
        extraction.read_magic(tmp_path / "none.spice")


def test_a_resistor_between_two_nets_fails(tmp_path):
    folder = copy_case(tmp_path, lambda text: text.replace("R6 label1x label1x.t0 400", "R6 label1x label0x.n1 400"))

    with pytest.raises(extraction.ExtractionError, match="a resistor joins"):
        extraction.extract(folder, "top", CASE / "top.spice", tmp_path / "top.spice", report=lambda line: None)


def test_merging_keeps_two_nets_apart():
    network = extraction.Network(ports=["A", "B"])
    for a, b in (("A", "A.n0"), ("A.n0", "B.n0"), ("B.n0", "B")):
        network.add_resistor(a, b, 1.0)
    network.net_of = {"A": "A", "A.n0": "A", "B.n0": "B", "B": "B"}
    potential = dict.fromkeys(network.net_of, 0.0)
    scale = dict.fromkeys(network.net_of, 1.0)

    extraction.merge(network, potential, scale, tolerance=1.0)

    joined = {node: network.place(node) for node in network.net_of}
    assert {network.net_of[node] for node, place in joined.items() if place == joined["A"]} == {"A"}
    assert {network.net_of[node] for node, place in joined.items() if place == joined["B"]} == {"B"}


def test_two_pieces_of_one_port_stay_apart(tmp_path):
    folder = copy_case(tmp_path, lambda text: text.replace(".subckt flat label0x label1x label2x", ".subckt flat label0x label1x label2x label3x")
                       .replace("R6 label1x label1x.t0 400", "R6 label3x label1x.t0 400"))
    (folder / "labels.txt").write_text("label0x A\nlabel1x B\nlabel2x VSS\nlabel3x B\n")

    lines, resistors, _ = reduced(folder, tmp_path / "top.spice")

    other = next(node for pair in resistors for node in pair if node.startswith("B__") and node != "B__t0")
    assert resistors[frozenset({other, "B__t0"})] == pytest.approx(400)
    assert not any("B" in pair for pair in resistors)


def test_a_missing_port_label_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "labels.txt").write_text("label0x A\nlabel1x C\nlabel2x VSS\n")

    with pytest.raises(extraction.ExtractionError, match="no label for the port B"):
        extraction.extract(folder, "top", CASE / "top.spice", tmp_path / "top.spice", report=lambda line: None)


def test_doubled_coupling_is_taken_out_of_the_substrate_capacitance(tmp_path):
    folder = copy_case(tmp_path)
    # The plain extraction finds 1.5 fF from A to the substrate VSS where extresist wrote 3 fF.
    (folder / "flat.ext").write_text('substrate "label2x" 0 0 0 0 m1\nnode "label0x" 300 1500 0 0 m2\n')

    _, _, capacitors = reduced(folder, tmp_path / "top.spice")

    assert capacitors[frozenset({"A", "VSS"})] + capacitors[frozenset({"A__t0", "VSS"})] == pytest.approx(1.5e-15)
    assert capacitors[frozenset({"A", "B"})] == pytest.approx(0.5e-15)


def test_labels_are_numbered_and_subcell_labels_dropped(tmp_path):
    from klayout import db

    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    text_layer = layout.layer(68, 5)
    top, sub = layout.create_cell("top"), layout.create_cell("sub")
    sub.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    sub.shapes(text_layer).insert(db.Text("VSS", db.Trans(500, 500)))
    top.shapes(text_layer).insert(db.Text("A", db.Trans(2500, 500)))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "top.gds"))

    labels = extraction.flatten(tmp_path / "top.gds", "top", tmp_path)

    assert labels == {"label0x": "A"}
    flat = db.Layout()
    flat.read(str(tmp_path / "flat.gds"))
    texts = [shape.text.string for layer in flat.layer_indexes() for shape in flat.top_cell().shapes(layer).each(db.Shapes.STexts)]
    assert texts == ["label0x"] and flat.top_cell().name == "flat" and not flat.top_cell().child_cells()
    assert re.fullmatch(r"label0x A\n", (tmp_path / "labels.txt").read_text())


def test_the_command_line_documents_itself(capsys):
    with pytest.raises(SystemExit):
        extraction.main(["--help"])

    assert "python3 -m embra.extraction" in capsys.readouterr().out


def test_a_missing_plain_extraction_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "flat.ext").unlink()

    with pytest.raises(extraction.ExtractionError, match="flat.ext"):
        reduced(folder, tmp_path / "top.spice")


def test_a_plain_extraction_without_a_substrate_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "flat.ext").write_text('node "label0x" 300 3000 0 0 m2\n')

    with pytest.raises(extraction.ExtractionError, match="no substrate node"):
        reduced(folder, tmp_path / "top.spice")


# The logic row with capacitance alone, on a probe block: rows A and B of the DAC's logic row, side
# by side, and one 1 uA head above row A, whose switch gates take row A's segment 0. Every row pin
# gets a stub of its own metal, VSS and VDD join the two rows and the head's rings, and IOUTP runs
# back across row A, for the coupling that the split loses. The drawing follows the row's pins and
# box, so that it stays a probe of whatever row the set draws.

SPLIT = Path(__file__).parent / "cases" / "capacitance_only"
DAC_SET = Path(__file__).resolve().parents[1] / "params" / "csdac8.toml"
UM = 1000
VIAS = {68: 150, 69: 200, 70: 200, 71: 800}


def build_cells(out, names):
    """The named cells of the DAC's set and the subcells that they place, drawn by Magic."""
    views = {view[0].name: view for view in build.views(params.load(str(DAC_SET)))}
    wanted, stack = {}, list(names)
    while stack:
        name = stack.pop()
        if name not in wanted:
            wanted[name] = views[name]
            stack += [sub.name for sub in views[name][0].subcells() if not sub.kit]
    folders = {kind: out / kind for kind in ("tcl", "mag", "gds", "spice")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    for cell, subckt, _ in wanted.values():
        (folders["tcl"] / f"{cell.name}.tcl").write_text(geometry.magic_tcl(cell))
        (folders["spice"] / f"{cell.name}.spice").write_text(netlist.spice(subckt))
    build.run_all(list(wanted.values()), str(folders["tcl"]), str(folders["gds"].resolve()), build.magicrc())
    return out


def draw_probe(cells, path, rows=True, missing=()):
    """The probe block; rows=False leaves the rows out, and a pin named in missing ("B/SWN18") gets no stub."""
    from klayout import db

    layout = db.Layout()
    layout.read(str(cells / "gds" / "logic_row.gds"))
    layout.read(str(cells / "gds" / "head_1.gds"))
    top, row, head = layout.create_cell("probe"), layout.cell("logic_row"), layout.cell("head_1")
    drawn = defaultdict(db.Region)

    def box(number, x0, y0, x1, y1):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        top.shapes(layout.layer(number, 20)).insert(shape)
        drawn[number].insert(shape)

    def label(number, name, point):
        top.shapes(layout.layer(number, 5)).insert(db.Text(name, db.Trans(point.x, point.y)))

    def stack(point, low, high):
        for number in range(min(low, high), max(low, high)):
            half = VIAS[number] // 2
            top.shapes(layout.layer(number, 44)).insert(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
            for metal in (number, number + 1):
                box(metal, point.x - half - 300, point.y - half - 300, point.x + half + 300, point.y + half + 300)

    def pins_of(cell):
        found = {}
        for layer in layout.layer_indexes():
            for shape in cell.shapes(layer).each(db.Shapes.STexts):
                found[shape.text.string] = (layout.get_info(layer).layer, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
        return found

    # row A at the origin, row B to its right, the head above row A with its SWP over row A's SWP0
    frame, pins = row.bbox(), pins_of(row)
    left, bottom, right, high = frame.left, frame.bottom, frame.right, frame.top
    offset = right - left + 20 * UM
    head_pins = pins_of(head)
    head_at = db.Vector(pins["SWP0"][1].x - head_pins["SWP"][1].x, high + 4 * UM - head.bbox().bottom)
    top.insert(db.CellInstArray(head.cell_index(), db.Trans(head_at)))
    head_pin = {name: (number, point + head_at) for name, (number, point) in head_pins.items()}
    assert head.bbox().left + head_at.x > left + 1 * UM
    assert pins["VDD"][0] != pins["VSS"][0]
    ceiling = head.bbox().top + head_at.y

    for name, shift in (("A", 0), ("B", offset)):
        if rows:
            top.insert(db.CellInstArray(row.cell_index(), db.Trans(shift, 0))).set_property(61, f"row{name}")
        for pin, (number, point) in pins.items():
            point = point + db.Vector(shift, 0)
            if f"{name}/{pin}" in missing:
                continue
            if pin in ("VSS", "VDD"):
                # left to a riser, up over the head and across to the other row's riser
                aside, rail = (2 * UM, ceiling + 3 * UM) if pin == "VSS" else (4 * UM, ceiling + 6 * UM)
                x = left + shift - aside
                box(number, x - 400, point.y - 200, point.x + 200, point.y + 200)
                box(number, x - 400, point.y - 200, x, rail + 200)
                if name == "A":
                    box(number, x - 400, rail - 200, x + offset, rail + 200)
                    label(number, pin, db.Point(x - 200, rail))
                continue
            side = min((point.y - bottom, "down"), (high - point.y, "up"), (point.x - left - shift, "left"))[1]
            if side == "down":
                reach = 4280 if pin == "CLK" else 2000
                box(number, point.x - 140, point.y + 140, point.x + 140, bottom - reach)
                if pin != "CLK":
                    label(number, f"D{name}{pin[1:]}", db.Point(point.x, bottom - reach + 140))
            elif (name, pin) == ("A", "SWP0"):
                target = head_pin["SWP"][1]
                box(number, point.x - 140, point.y - 140, point.x + 140, target.y)
                stack(db.Point(point.x, target.y), number, head_pin["SWP"][0])
            elif (name, pin) == ("A", "SWN0"):
                target, turn = head_pin["SWN"][1], high + 1500
                assert pins["SWP0"][1].x < point.x < target.x
                box(number, point.x - 140, point.y - 140, point.x + 140, turn + 140)
                box(number, point.x - 140, turn - 140, target.x + 140, turn + 140)
                box(number, target.x - 140, turn - 140, target.x + 140, target.y)
                stack(target, number, head_pin["SWN"][0])
            elif side == "up":
                box(number, point.x - 140, point.y - 140, point.x + 140, high + 1000)
                if pin in ("SWP1", "SWN1", "SWP18"):
                    label(number, f"{pin[:3]}{name}{pin[3:]}", db.Point(point.x, high + 860))
            else:
                box(number, point.x + 140, point.y - 140, left + shift - 1000, point.y + 140)
    clock = pins["CLK"]
    box(clock[0], clock[1].x - 140, bottom - 4280, clock[1].x + offset + 140, bottom - 4000)
    label(clock[0], "CLK", db.Point(clock[1].x, bottom - 4140))

    # the head's ports, its p-tap ring to VSS and its n-tap ring to VDD
    for name in ("IOUTP", "IOUTN", "NS", "VBC"):
        label(head_pin[name][0], name, head_pin[name][1])
    for name, inset, height in (("VSS", 750, 3 * UM), ("VDD", 1730, 5 * UM)):
        number = pins[name][0]
        ring = db.Point(head.bbox().left + head_at.x + 2480 - inset, head_at.y + height)
        aside = 2 * UM if name == "VSS" else 4 * UM
        box(number, left - aside - 400, ring.y - 200, ring.x, ring.y + 200)
        stack(ring, number, 68)

    # IOUTP back across row A, on the lowest metal from 3 up with room inside the row
    start = head_pin["IOUTP"][1]
    for number in (70, 71, 72):
        taken = db.Region(row.begin_shapes_rec(layout.layer(number, 20))) + drawn[number]
        for y in range(high - 1000, bottom + 1000, -100):
            route = db.Region(db.Box(start.x - 300, y - 300, start.x + 300, start.y)) + db.Region(db.Box(start.x - 300, y - 300, right - 5 * UM, y + 300))
            if (route.sized(400) & (taken - drawn[number].interacting(db.Region(db.Box(start, start))))).is_empty():
                break
        else:
            continue
        box(number, start.x - 300, y - 300, start.x + 300, start.y)
        box(number, start.x - 300, y - 300, right - 5 * UM, y + 300)
        stack(start, head_pin["IOUTP"][0], number)
        break
    else:
        raise AssertionError("no metal from 3 up has room for IOUTP across the row")
    layout.write(str(path))
    return path


def resistances_to_pins(folder, nets):
    """For each net, the resistance from its top-level label to each device pin on it, in Magic's netlist."""
    labels = extraction.read_labels(folder / "labels.txt")
    network = extraction.read_magic(folder / "flat.spice")
    pins = {node for device in network.devices for node in device.nodes}
    found = {}
    for net in nets:
        label = next(name for name, text in labels.items() if text == net)
        group = next(group for group in extraction.pieces(network) if label in group)
        found[net] = sorted(extraction.solve(network.links, group, label, {pin: 1.0})[pin] for pin in pins & set(group))
    return found


def read_out(path):
    """Devices, resistors and capacitors of a written netlist, as lists of words."""
    lines = [line.split() for line in Path(path).read_text().splitlines()[2:-1]]
    return ([words for words in lines if words[0][0] == "X"], [words for words in lines if words[0][0] == "R"],
            [words for words in lines if words[0][0] == "C"])


def pins(device):
    return [word for word in device[1:] if "=" not in word][:-1]


def farads(capacitors):
    return sum(extraction.number(words[3]) for words in capacitors)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """The row and the head, built, and the probe block drawn from them."""
    folder = tmp_path_factory.mktemp("capacitance_only")
    cells = build_cells(folder / "cells", ["logic_row", "head_1"])
    return folder, cells, draw_probe(cells, folder / "probe.gds")


@pytest.fixture(scope="module")
def split_run(probe):
    """The probe extracted with its rows on capacitance alone, and the command's report."""
    folder, _, gds = probe
    lines = []
    extraction.run_magic(gds.resolve(), "probe", folder / "split", "logic_row")
    extraction.extract(folder / "split", "probe", SPLIT / "probe.spice", folder / "probe.spice", report=lines.append)
    return folder / "split", folder / "probe.spice", lines


@pytest.fixture(scope="module")
def whole_run(probe):
    """Magic's plain extraction of the whole probe."""
    folder, _, gds = probe
    extraction.flatten(gds.resolve(), "probe", folder / "whole")
    extraction.magic(folder / "whole", extraction.PLAIN_SCRIPT, build.magicrc())
    return extraction.read_magic(folder / "whole" / "flat.spice")


def test_the_split_holds_every_device_of_magics_whole_extraction(split_run, whole_run):
    devices, _, _ = read_out(split_run[1])
    alone = extraction.read_magic(split_run[0] / "capacitance_only" / "flat.spice")

    assert len(devices) == len(whole_run.devices)
    for row in ("rowA", "rowB"):
        assert sum(words[0].startswith(f"X{row}_") for words in devices) == len(alone.devices)


def test_each_row_adds_its_plain_extraction_and_the_total_stays_near_magics(split_run, whole_run):
    folder, out, lines = split_run
    alone = extraction.read_magic(folder / "capacitance_only" / "flat.spice")
    alone_farads = sum(value for _, _, value in alone.capacitors)
    added = next(line for line in lines if line.startswith("capacitance only:"))
    total = farads(read_out(out)[2])
    whole = sum(value for a, b, value in whole_run.capacitors if a != b)

    assert re.match(rf"capacitance only: 2 instances of logic_row, {2 * len(alone.devices)} devices, {2 * len(alone.capacitors)} capacitors, ", added)
    assert float(added.split()[-2]) == pytest.approx(2 * alone_farads * 1e15, abs=0.01)
    assert total == pytest.approx(whole, rel=0.03)


def test_the_resistance_outside_the_rows_is_that_of_todays_path(probe, split_run):
    folder, cells, _ = probe
    bare = draw_probe(cells, folder / "bare.gds", rows=False)
    extraction.run_magic(bare.resolve(), "probe", folder / "bare")
    nets = ["IOUTP", "IOUTN", "NS", "VBC", "VSS"]

    today, split = resistances_to_pins(folder / "bare", nets), resistances_to_pins(split_run[0], nets)

    for net in nets:
        assert split[net] == pytest.approx(today[net], rel=1e-5), net


def test_the_head_gate_reaches_row_a_through_the_wire_to_its_pin(split_run):
    devices, resistors, _ = read_out(split_run[1])
    head_gates = {words[2] for words in devices if not words[0].startswith("Xrow") and "w=2" in words}
    latches = {node for words in devices if words[0].startswith("XrowA_") for node in pins(words)}

    assert head_gates == {"rowA_SWP0__t0", "rowA_SWN0__t0"}
    for gate in head_gates:
        pin = gate.removesuffix("__t0")
        assert pin in latches
        assert any({gate, pin} == set(words[1:3]) for words in resistors)


def test_the_rows_keep_their_inner_nodes_apart_and_their_substrate_on_their_vss_pin(split_run):
    devices, _, capacitors = read_out(split_run[1])
    nodes = {row: {node for words in devices if words[0].startswith(f"X{row}_") for node in pins(words)} for row in ("rowA", "rowB")}

    # Even VDD, VSS and CLK: each row's pins have nodes of their own, which the block's wires join.
    assert not nodes["rowA"] & nodes["rowB"]
    for row in ("rowA", "rowB"):
        assert all(re.match(rf"(\w+__)?{row}_", node) for node in nodes[row])
        inner = {node for node in nodes[row] if node.startswith(f"{row}_a_")}
        grounds = {node for words in capacitors if inner & set(words[1:3]) for node in words[1:3] if node.startswith("VSS")}
        assert grounds == {f"VSS__{row}_VSS"}


def test_a_row_pin_without_the_blocks_metal_fails(probe, tmp_path):
    folder, cells, _ = probe
    gds = draw_probe(cells, tmp_path / "probe.gds", missing=("B/SWN18",))

    with pytest.raises(extraction.ExtractionError, match=r"no metal on layer \d+ of the block lies under the port SWN18 of rowB"):
        extraction.flatten(gds, "probe", tmp_path / "work", "logic_row")


@pytest.mark.parametrize("cell, message", [("nocell", "the layout has no cell nocell"), ("probe", "probe is the cell being extracted")])
def test_a_cell_that_is_not_a_subcell_fails(probe, tmp_path, capsys, cell, message):
    status = extraction.main([str(probe[2]), "probe", str(SPLIT / "probe.spice"), str(tmp_path / "probe.spice"),
                              "--work", str(tmp_path / "work"), "--capacitance-only", cell])

    assert status == 1
    assert message in capsys.readouterr().err


def test_a_garbled_line_of_the_rows_netlist_fails_with_its_place(split_run, tmp_path):
    folder = tmp_path / "split"
    shutil.copytree(split_run[0], folder)
    netlist = folder / "capacitance_only" / "flat.spice"
    netlist.write_text(re.sub(r"^C7 (\S+) (\S+) \S+", r"C7 \1 \2 seven", netlist.read_text(), count=1, flags=re.M))

    with pytest.raises(extraction.ExtractionError, match=r"capacitance_only/flat.spice:\d+: cannot read the capacitor 'C7"):
        extraction.extract(folder, "probe", SPLIT / "probe.spice", tmp_path / "probe.spice", report=lambda line: None)


def test_a_row_netlist_short_of_a_device_fails(split_run, tmp_path):
    folder = tmp_path / "capacitance_only"
    shutil.copytree(split_run[0] / "capacitance_only", folder)
    netlist = folder / "flat.spice"
    netlist.write_text(re.sub(r"^X0 .*\n", "", netlist.read_text(), count=1, flags=re.M))

    with pytest.raises(extraction.ExtractionError, match=r"Magic found (\d+) devices but wrote (?!\1)\d+"):
        extraction.check_devices(folder)


def test_reusing_a_run_needs_the_same_capacitance_only_cell(split_run, tmp_path, capsys):
    status = extraction.main([str(split_run[0]), "probe", str(SPLIT / "probe.spice"), str(tmp_path / "probe.spice"), "--reuse"])

    assert status == 1
    assert "holds a run with logic_row extracted with capacitance alone" in capsys.readouterr().err


# Port points, without Magic

def leaf_block(tmp_path, reach):
    """A top cell that places a leaf cell, whose port P sits at (500, 500), and draws metal 2 from x = 0 to reach."""
    from klayout import db

    layout = db.Layout()
    layout.dbu = 0.001
    top, leaf = layout.create_cell("top"), layout.create_cell("leaf")
    leaf.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 1000, 1000))
    leaf.shapes(layout.layer(69, 5)).insert(db.Text("P", db.Trans(500, 500)))
    top.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, reach, 1000))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans())).set_property(61, "x1")
    layout.write(str(tmp_path / "top.gds"))
    return tmp_path / "top.gds"


def test_a_port_point_just_inside_the_blocks_metal_is_kept(tmp_path):
    extraction.flatten(leaf_block(tmp_path, 501), "top", tmp_path / "work", "leaf")

    assert (tmp_path / "work" / "instances.txt").read_text() == "label0x leaf x1 label0x\n"
    assert (tmp_path / "work" / "labels.txt").read_text() == "label0x x1/P\n"
    assert (tmp_path / "work" / "capacitance_only" / "labels.txt").read_text() == "label0x P\n"


def test_a_port_point_on_the_edge_of_the_blocks_metal_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match=r"lies under the port P of x1 \(leaf\) at \(0.500, 0.500\) um"):
        extraction.flatten(leaf_block(tmp_path, 500), "top", tmp_path / "work", "leaf")


def plain_run(folder, substrate):
    """A capacitance-only folder of one nfet, with ports A, B and VSS, and the substrate named as given."""
    folder.mkdir(parents=True)
    (folder / "labels.txt").write_text("label0x A\nlabel1x B\nlabel2x VSS\n")
    (folder / "flat.ext").write_text(f'substrate "{substrate}" 0 0 0 0 m1\n')
    (folder / "flat.spice").write_text(".subckt flat label0x label1x label2x\n"
                                       "X0 label0x label1x a_5_5# label2x sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                                       f"C0 a_5_5# {substrate} 1f\n.ends\n")
    return folder


def joined_network():
    network = extraction.Network(ports=["n0", "n1", "n2"])
    network.net_of = {"n0": "A", "n1": "B", "n2": "VSS"}
    joins = [(f"label{index}x", "leaf", "x1", f"label{index}x") for index in range(3)]
    return network, joins, {f"label{index}x": f"n{index}" for index in range(3)}


def test_a_substrate_without_a_label_goes_to_the_vss_port(tmp_path):
    network, joins, placed = joined_network()

    extraction.add_capacitance_only(network, plain_run(tmp_path / "plain", "VSUBS"), joins, placed)

    assert network.capacitors == [("x1/a_5_5#", "n2", pytest.approx(1e-15))]
    assert network.devices[0].nodes == ["n0", "n1", "x1/a_5_5#", "n2"]


def test_a_substrate_named_after_another_port_fails(tmp_path):
    network, joins, placed = joined_network()

    with pytest.raises(extraction.ExtractionError, match="substrate of leaf after its port B, not VSS"):
        extraction.add_capacitance_only(network, plain_run(tmp_path / "plain", "label1x"), joins, placed)


def test_one_label_of_each_net_becomes_a_port(tmp_path):
    from klayout import db

    layout = db.Layout()
    layout.dbu = 0.001
    flat = layout.create_cell("flat")
    # label0x and label1x share a net, and the port point label1x came from the row on the pin purpose
    flat.shapes(layout.layer(69, 5)).insert(db.Text("label0x", db.Trans(0, 0)))
    flat.shapes(layout.layer(69, 16)).insert(db.Text("label1x", db.Trans(100, 0)))
    flat.shapes(layout.layer(69, 16)).insert(db.Text("label2x", db.Trans(200, 0)))
    flat.shapes(layout.layer(69, 16)).insert(db.Box(50, -50, 150, 50))
    flat.shapes(layout.layer(69, 16)).insert(db.Box(150, -50, 250, 50))
    layout.write(str(tmp_path / "flat.gds"))
    (tmp_path / "labels.txt").write_text("label0x A\nlabel1x x1/P\nlabel2x x1/Q\n")
    (tmp_path / "instances.txt").write_text("label1x leaf x1 label0x\nlabel2x leaf x1 label1x\n")
    (tmp_path / "aliases.ext").write_text('equiv "label0x" "label1x"\n')

    extraction.mark_ports(tmp_path)

    marked = db.Layout()
    marked.read(str(tmp_path / "flat.gds"))
    purposes = {shape.text.string: marked.get_info(layer).datatype for layer in marked.layer_indexes()
                for shape in marked.top_cell().shapes(layer).each(db.Shapes.STexts)}
    assert purposes == {"label0x": 16, "label1x": 5, "label2x": 16}
    # The pin shape under label1x, which would make it a port too, is drawing now, and label2x keeps its own.
    assert [shape.box for shape in marked.top_cell().shapes(marked.find_layer(69, 20)).each()] == [db.Box(50, -50, 150, 50)]
    assert [shape.box for shape in marked.top_cell().shapes(marked.find_layer(69, 16)).each(db.Shapes.SBoxes)] == [db.Box(150, -50, 250, 50)]
