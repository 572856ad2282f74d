import pytest

from embra import params, tech
from embra.blocks import csdac8, csdac8_array
from embra.cells import head, unit_cell
from embra.cells.head import HeadError
from support import CASES, ROOT, run_embra

DAC_SET = ROOT / "params" / "csdac8.toml"


@pytest.fixture(scope="module")
def dac():
    return params.load(str(DAC_SET))


@pytest.fixture(scope="module")
def order():
    return csdac8_array.switching_order(csdac8_array.array_map())


@pytest.fixture(scope="module")
def array_width(dac, order):
    cell, _ = csdac8.array_layout(dac, csdac8_array.array_map(), order, 1)
    return cell.bbox().width


@pytest.fixture(scope="module")
def row(dac, order, array_width):
    return csdac8.switch_row(dac, order, array_width)


def edge_pins(cell, edge):
    """Port labels on the top or bottom edge, left to right."""
    box = cell.bbox()
    found = [label for label in cell.labels if label.port and (label.box.y1 == box.y1 if edge == "top" else label.box.y0 == box.y0)]
    return [label.text for label in sorted(found, key=lambda label: label.box.x0)]


def tiers(cell):
    return len([instance for instance in cell.instances if instance.name.startswith("ring")])


# Distances from the tap strips

def test_tap_distance_of_a_row_between_two_strips():
    # A 6 um row with contacts 0.5 um below and 1 um above: the farthest point lies 3.75 um from both.
    assert head.tap_distance(6000, 500, 1000) == 3750
    assert head.tap_distance(6000, 1000, 500) == 3750


def test_tap_distance_of_a_row_whose_far_strip_is_beyond_reach():
    # With the upper contact 8 um off, every point of a 1 um row is nearest the lower one.
    assert head.tap_distance(1000, 500, 8000) == 1500
    assert head.tap_distance(1000, 8000, 500) == 1500


def test_widest_rows_sit_just_inside_the_reach(dac):
    for name, (distance, widest) in head.row_distances(dac, True).items():
        below, above = {
            "switch": (head.SWITCH_STRIP_BELOW - head.CONTACT[1], head.SWITCH_STRIP_ABOVE + head.CONTACT[0]),
            "cascode": (head.STRIP_BELOW - head.CONTACT[1], head.STRIP_ABOVE + head.CONTACT[0]),
            "unit": (-head.CONTACT[1], head.STRIP_ABOVE + head.CONTACT[0]),
        }[name]
        assert head.tap_distance(widest, below, above) < head.TAP_REACH, name
        assert head.tap_distance(widest + 10, below, above) >= head.TAP_REACH, name


@pytest.mark.parametrize("device", ["unit", "cascode", "switch"])
def test_a_row_just_past_the_reach_is_refused_with_one_message(device, dac, tmp_path):
    widest = head.row_distances(dac, True)[device][1]
    text = DAC_SET.read_text()
    table = f"[{device}]\nw = "
    start = text.index(table) + len(table)
    end = text.index("\n", start)
    for width, refused in ((widest, False), (widest + 10, True)):
        path = tmp_path / f"{device}_{width}.toml"
        path.write_text(text[:start] + f"{width / 1000}" + text[end:])
        result = run_embra("build", path, "--out", tmp_path / "out", "--no-magic")
        if refused:
            assert result.returncode == 2
            assert result.stderr.count("\n") == 1 and "rule LU.2" in result.stderr and f"{device}.w" in result.stderr
        else:
            assert "LU.2" not in result.stderr


def test_fold_must_be_a_whole_number(tmp_path):
    text = (CASES / "params" / "head.toml").read_text()
    for value in ("0", "1.5", '"two"'):
        path = tmp_path / "fold.toml"
        path.write_text(text.replace("units = 2\n", f"units = 2\nfold = {value}\n"))
        result = run_embra("build", path, "--out", tmp_path / "out", "--no-magic")
        assert result.returncode == 2 and "fold" in result.stderr, value


# Folding

def test_fold_rows_puts_the_rest_on_top():
    assert head.fold_rows(16, 5) == [5, 5, 5, 1]
    assert head.fold_rows(16, 4) == [4, 4, 4, 4]
    assert head.fold_rows(3, 16) == [3]


def test_folded_head_keeps_its_devices(dac):
    _, netlist, _ = unit_cell.build("head_16", dac, 16, None, sources=False, fold=1)
    cascode = [device for device in netlist.devices if device.gate == "VBC"]
    assert len(cascode) == 16 and {(device.drain, device.source) for device in cascode} == {("NC", "NS")}
    assert sorted((device.drain, device.gate) for device in netlist.devices if device.gate != "VBC") == [("IOUTN", "SWN"), ("IOUTP", "SWP")]


# The DAC's switch row

def test_switch_row_fits_the_array_in_one_tier(row, array_width):
    cell, _, _ = row
    assert cell.bbox().width <= array_width
    assert tiers(cell) == 1


def test_ns_pins_follow_the_array_pins(row, order):
    cell, _, _ = row
    labels = csdac8.segment_labels(order)
    assert [pin for pin in edge_pins(cell, "top") if pin != "VBC"] == [csdac8.drain_net(label) for label in labels]
    assert edge_pins(cell, "top")[-1] == "VBC"


def test_switch_pins_sit_on_the_bottom_edge_in_segment_order(row):
    cell, _, _ = row
    segments = range(19)
    assert edge_pins(cell, "bottom") == [net for segment in segments for net in (f"SWP{segment}", f"SWN{segment}")]


def test_every_segment_has_its_weight_of_cascode_fingers(row, order):
    _, netlist, _ = row
    for segment, label in enumerate(csdac8.segment_labels(order)):
        cascode = [device for device in netlist.devices if device.gate == "VBC" and device.source == csdac8.drain_net(label)]
        assert len(cascode) == csdac8_array.UNITS[label], label
        assert {device.drain for device in cascode} == {f"NC{segment}"}
        switches = [device for device in netlist.devices if device.source == f"NC{segment}"]
        assert sorted((device.drain, device.gate) for device in switches) == [("IOUTN", f"SWN{segment}"), ("IOUTP", f"SWP{segment}")]
    assert len(netlist.devices) == 255 + 38


def test_narrow_array_takes_more_tiers_with_the_pins_in_order(order):
    narrow = params.load(str(CASES / "params" / "array_least.toml"))
    array, _ = csdac8.array_layout(narrow, csdac8_array.array_map(), order, 1)
    cell, _, _ = csdac8.switch_row(narrow, order, array.bbox().width)
    assert cell.bbox().width <= array.bbox().width
    assert tiers(cell) == 7
    labels = csdac8.segment_labels(order)
    assert [pin for pin in edge_pins(cell, "top") if pin != "VBC"] == [csdac8.drain_net(label) for label in labels]


def test_row_that_no_tier_count_fits_is_refused(dac, order):
    with pytest.raises(HeadError, match="wider than"):
        csdac8.switch_row(dac, order, 5000)


def test_box_is_printed(tmp_path):
    result = run_embra("build", DAC_SET, "--out", tmp_path / "out", "--no-magic")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("embra: csdac8_switch_row box "))
    assert line.endswith("um2")
