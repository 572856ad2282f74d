from collections import Counter

import pytest

from embra import params, tech
from embra.blocks import csdac8, csdac8_array
from embra.blocks.csdac8_array import MapError
from embra.cells import cc_array
from embra.cells.cc_array import ArrayError
from support import ROOT, run_embra

DAC_SET = ROOT / "params" / "csdac8.toml"


@pytest.fixture(scope="module")
def dac():
    return params.load(str(DAC_SET))


@pytest.fixture(scope="module")
def grid():
    return csdac8_array.array_map()


@pytest.fixture(scope="module")
def order(grid):
    return csdac8_array.switching_order(grid)


@pytest.fixture(scope="module")
def drawn(dac, grid, order):
    cell, _ = csdac8.array_layout(dac, grid, order, 1)
    return cell


def pin_order(cell):
    """The port labels on the bottom edge, left to right."""
    bottom = min(label.box.y0 for label in cell.labels)
    pins = [label for label in cell.labels if label.port and label.box.y0 == bottom and label.layer == tech.MET2]
    return [label.text for label in sorted(pins, key=lambda label: label.box.x0)]


def device_lines(subckt):
    return Counter((device.kind, device.drain, device.gate, device.source, device.body, device.w, device.l) for device in subckt.devices)


# Ports and devices

def test_the_drawn_array_has_the_schematic_ports(dac, grid, drawn):
    schematic = csdac8.array_netlist(csdac8.ARRAY, dac, grid, 1)
    assert drawn.ports == schematic.ports
    assert {label.text for label in drawn.labels if label.port} == set(schematic.ports)


def test_the_drawn_array_holds_the_schematic_devices(dac, grid, order):
    numbers = csdac8_array.segment_numbers(grid)
    counts = {csdac8_array.NUMBERS[label]: csdac8_array.UNITS[label] for label in csdac8.array_drains()}
    _, netlist, _ = cc_array.build(csdac8.ARRAY, dac, numbers, counts, csdac8.array_plan(order, 1))
    schematic = csdac8.array_netlist(csdac8.ARRAY, dac, grid, 1)
    assert device_lines(netlist) == device_lines(schematic)


# Pin order

def test_the_drain_pins_follow_the_head_order(drawn, order):
    heads = [csdac8.drain_net(label) for label in csdac8.segment_labels(order)]
    assert [name for name in pin_order(drawn) if name != "VSS"] == ["VBN"] + heads + ["NR"]


def test_the_drain_pins_follow_a_reversed_head_order(dac, grid, order):
    reversed_order = tuple(reversed(order))
    cell, _ = csdac8.array_layout(dac, grid, reversed_order, 1)
    drains = [name for name in pin_order(cell) if name not in ("VBN", "VSS")]
    assert drains == [csdac8.drain_net(label) for label in csdac8.segment_labels(reversed_order)] + ["NR"]


def test_the_forward_and_reversed_orders_give_opposite_pins(dac, grid, order, drawn):
    cell, _ = csdac8.array_layout(dac, grid, tuple(reversed(order)), 1)
    forward = [name for name in pin_order(drawn) if name.startswith("NT")]
    backward = [name for name in pin_order(cell) if name.startswith("NT")]
    assert forward == list(reversed(backward))


def test_the_ground_pin_lies_on_the_bottom_edge_left_of_the_spines(drawn):
    pins = pin_order(drawn)
    assert pins[:2] == ["VSS", "VBN"]


# Refused inputs

def test_a_segment_one_unit_short_is_refused_with_one_message(dac, grid, order):
    rows = [list(labels) for labels in grid]
    row, column = next((row, column) for row, labels in enumerate(rows) for column, label in enumerate(labels) if label == "T3")
    rows[row][column] = "B1"
    with pytest.raises(MapError) as caught:
        csdac8.array_layout(dac, rows, order, 1)
    assert str(caught.value).count("units in the map") == 1
    assert "segment T3 has 15 units in the map where it needs 16" in str(caught.value)


def test_a_plan_without_a_segment_drain_is_refused(dac, grid, order):
    numbers = csdac8_array.segment_numbers(grid)
    counts = {number: 1 for number in range(1, 21)}
    plan = csdac8.array_plan(order, 1)
    short = cc_array.Plan(**{**plan.__dict__, "drains": plan.drains[:-1]})
    with pytest.raises(ArrayError, match="drains of segments"):
        cc_array.build(csdac8.ARRAY, dac, numbers, counts, short)


@pytest.mark.parametrize("field, value, words", [
    ("order", (1, 1), "spine order"),
    ("pins", "top", "pins 'top'"),
    ("ring", "triple", "ring 'triple'"),
    ("ports", ("VBN", "VSS"), "the ports"),
    ("dummy_rings", 0, "at least one ring"),
])
def test_a_garbled_plan_is_refused(dac, grid, order, field, value, words):
    numbers = csdac8_array.segment_numbers(grid)
    counts = {number: 1 for number in range(1, 21)}
    plan = cc_array.Plan(**{**csdac8.array_plan(order, 1).__dict__, field: value})
    with pytest.raises(ArrayError, match=words):
        cc_array.build(csdac8.ARRAY, dac, numbers, counts, plan)


def test_a_missing_unit_count_in_the_parameter_set_fails(tmp_path):
    text = (ROOT / "params" / "primitives.toml").read_text()
    assert "counts = {1 = 8, 2 = 4, 3 = 2, 4 = 1}" in text
    path = tmp_path / "missing_count.toml"
    path.write_text(text.replace("counts = {1 = 8, 2 = 4, 3 = 2, 4 = 1}", "counts = {1 = 8, 2 = 4, 3 = 2}"))
    result = run_embra("build", str(path), "--out", str(tmp_path / "out"), "--no-magic")
    assert result.returncode == 2
    assert "segment 4 has 1 units in the map but counts says 0" in result.stderr
    assert not (tmp_path / "out").exists()


# Build

def test_embra_build_prints_the_array_box(tmp_path):
    result = run_embra("build", str(DAC_SET), "--out", str(tmp_path), "--no-magic")
    assert result.returncode == 0, result.stderr
    assert "embra: csdac8_array box 134.84 um x 139.81 um, 18,852 um2" in result.stdout
