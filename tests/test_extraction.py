import re
import shutil
from pathlib import Path

import pytest

from embra import extraction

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
