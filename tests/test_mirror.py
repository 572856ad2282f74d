import tomllib
from collections import defaultdict
from dataclasses import replace

import pytest

from embra import cells, geometry, params
from embra.blocks import csdac8
from embra.cells import mirror
from support import PARAMETER_SETS

MIRROR_SETS = sorted(
    name for name, path in PARAMETER_SETS.items()
    if any(spec.kind == "mirror" for spec in params.load(str(path)).cells)
)


def mirrors(name):
    parameter_set = params.load(str(PARAMETER_SETS[name]))
    for spec in parameter_set.cells:
        if spec.kind == "mirror":
            yield parameter_set, spec, cells.build(spec, parameter_set)


def circuit(parameter_set, options):
    """Total width of each device group of the mirror, by model, drain, gate, source, body and length."""
    unit, cascode = parameter_set.unit, parameter_set.cascode
    pfet, branch, decoupling = options["pfet"], options["branch"], options["decoupling"]
    groups = [
        ("nfet", "NR", "VBN", "VSS", "VSS", unit, options["reference"] * unit.fingers),
        ("nfet", "VBN", "VBC", "NR", "VSS", cascode, options["reference"] * cascode.fingers),
        ("nfet", "PD", "VBN", "VSS", "VSS", unit, options["copy"] * unit.fingers),
        ("pfet", "PD", "PD", "VDD", "VDD", pfet, pfet.fingers),
        ("pfet", "VBC", "PD", "VDD", "VDD", pfet, pfet.fingers),
        ("nfet", "VBC", "VBC", "NB", "VSS", cascode, options["copy"] * cascode.fingers),
        ("nfet", "NB", "VBC", "VSS", "VSS", branch, branch.fingers),
        ("nfet", "VSS", "VBN", "VSS", "VSS", decoupling, decoupling.fingers),
        ("nfet", "VSS", "VBC", "VSS", "VSS", decoupling, decoupling.fingers),
    ]
    totals = defaultdict(int)
    for kind, drain, gate, source, body, size, fingers in groups:
        totals[(kind, drain, gate, source, body, size.l)] += fingers * size.w
    return dict(totals)


def test_the_sets_hold_mirrors():
    assert {"default", "rebuild", "mirror_least", "mirror_long", "mirror_many", "mirror_wide",
            "mirror_narrow", "mirror_flat", "mirror_split"} <= set(MIRROR_SETS)


@pytest.mark.parametrize("name", MIRROR_SETS)
def test_netlist_holds_the_circuit(name):
    for parameter_set, spec, (_, netlist, _, _) in mirrors(name):
        assert netlist.ports == ["VBN", "VBC", "VSS", "VDD"]
        found = defaultdict(int)
        for device in netlist.devices:
            found[(device.kind, device.drain, device.gate, device.source, device.body, device.l)] += device.w
        assert dict(found) == circuit(parameter_set, spec.options)


@pytest.mark.parametrize("name", MIRROR_SETS)
def test_no_row_is_wider_than_a_stripe(name):
    for _, _, (_, netlist, _, _) in mirrors(name):
        assert max(device.w for device in netlist.devices) <= mirror.STRIPE


def test_a_wide_device_splits_into_rows_within_10_nm():
    (_, spec, (_, netlist, _, _)), = mirrors("mirror_wide")
    assert spec.options["decoupling"].w == 30010 and spec.options["pfet"].w == 20010
    decoupling = [device.w for device in netlist.devices if device.gate == "VBN" and device.drain == "VSS"]
    pfets = [device.w for device in netlist.devices if device.kind == "pfet" and device.drain == "PD"]
    assert sorted(decoupling) == [10000, 10000, 10000, 10000, 10010, 10010]
    assert sorted(pfets) == [10000, 10000, 10000, 10010, 10010, 10010]


@pytest.mark.parametrize("name", MIRROR_SETS)
def test_pfets_sit_in_an_nwell_ring_found_by_its_prefix(name):
    for _, spec, (_, _, _, subcells) in mirrors(name):
        rings = {cell.name: cell for cell, _ in subcells if cell.name.startswith("guard_ring_")}
        assert sorted(rings) == [f"guard_ring_{spec.name}", f"guard_ring_{spec.name}_nwell"]
        layers = {layer for layer, _ in rings[f"guard_ring_{spec.name}_nwell"].shapes}
        assert {"nwell", "nsd", "nsc", "li", "m1"} <= layers and "psd" not in layers


@pytest.mark.parametrize("name", MIRROR_SETS)
def test_every_port_is_labelled_in_the_top_cell(name):
    for _, _, (cell, _, _, _) in mirrors(name):
        assert sorted(label.text for label in cell.labels if label.port) == sorted(mirror.PORTS)


@pytest.mark.parametrize("name", MIRROR_SETS)
def test_the_cell_keeps_to_its_width(name):
    for _, spec, (cell, _, _, _) in mirrors(name):
        assert cell.bbox().width <= (spec.options["width"] or mirror.DEFAULT_WIDTH)


def with_width(name, width):
    parameter_set = params.load(str(PARAMETER_SETS[name]))
    spec, = [spec for spec in parameter_set.cells if spec.kind == "mirror"]
    return parameter_set, replace(spec, options={**spec.options, "width": width})


def test_a_wider_strip_is_never_taller_and_holds_the_same_devices():
    heights, netlists = [], []
    for width in (60000, 80000, 100000, 150000, 300000, 1000000):
        parameter_set, spec = with_width("default", width)
        cell, netlist, _, _ = cells.build(spec, parameter_set)
        assert cell.bbox().width <= width
        heights.append(cell.bbox().height)
        netlists.append(netlist.devices)
    assert heights == sorted(heights, reverse=True) and heights[0] > heights[-1]
    assert all(devices == netlists[0] for devices in netlists)


def test_the_narrow_set_stands_at_its_least_width():
    parameter_set, spec = with_width("mirror_narrow", 25640)
    assert cells.build(spec, parameter_set)[0].bbox().width == 25640
    parameter_set, spec = with_width("mirror_narrow", 25635)
    with pytest.raises(params.ParameterError, match="under 25.64 um, the least"):
        cells.build(spec, parameter_set)


def test_a_set_without_width_widens_to_its_widest_row():
    data = tomllib.loads(PARAMETER_SETS["mirror_flat"].read_text())
    table, = data["cell"]
    del table["width"]
    table["reference"], table["rows"] = 32, 1
    parameter_set = params.parse(data, "one long reference row")
    cell, _, _, _ = cells.build(parameter_set.cells[0], parameter_set)
    assert cell.bbox().width > mirror.DEFAULT_WIDTH

    parameter_set, spec = with_width("mirror_flat", cell.bbox().width - 5)
    spec = replace(spec, options={**spec.options, "reference": 32, "rows": 1})
    with pytest.raises(params.ParameterError, match="the least that holds its widest row"):
        cells.build(spec, parameter_set)


def floorplan(shelves, width, height):
    return mirror.Floorplan(None, None, tuple((index,) for index in range(shelves)), width, height)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_fewest_shelves_then_least_area(reverse):
    low = floorplan(2, 150000, 27000)
    small = floorplan(3, 100000, 38000)
    smaller = floorplan(3, 90000, 38000)
    for plans, best in (([low, small], low), ([small, smaller], smaller)):
        assert mirror.choose(plans[::-1] if reverse else plans, 150000) is best


def test_choose_passes_over_a_plan_just_too_wide():
    low, tall = floorplan(1, 150005, 17000), floorplan(2, 100000, 27000)
    assert mirror.choose([low, tall], 150000) is tall
    assert mirror.choose([low, tall], 150005) is low


def test_choose_with_no_plan_that_fits_fails():
    with pytest.raises(ValueError):
        mirror.choose([floorplan(1, 150005, 17000)], 150000)
    with pytest.raises(ValueError):
        mirror.choose([], 150000)


def jumper(net, x):
    return (net, x, 0, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_rising_jumper_takes_the_lower_track(reverse):
    rising, falling = [jumper("VBC", 0), jumper("NR", 5000)], [jumper("VBN", 695), jumper("PD", 9000)]
    if reverse:
        rising, falling = rising[::-1], falling[::-1]
    assert mirror.track_order(rising, falling) == ["NR", "VBC", "VBN", "PD"]
    assert mirror.track_order([jumper("VBN", 0)], [jumper("VBC", 695)]) == ["VBN", "VBC"]


def test_jumpers_a_full_spacing_apart_keep_the_net_order():
    assert mirror.track_order([jumper("VBC", 0)], [jumper("VBN", 700)]) == ["VBN", "VBC"]
    assert mirror.track_order([jumper("VBN", 0)], [jumper("VBN", 100)]) == ["VBN"]


def test_jumpers_that_cross_both_ways_share_no_channel():
    rising = [jumper("VBN", 0), jumper("VBC", 5000)]
    falling = [jumper("VBC", 100), jumper("VBN", 5100)]
    assert mirror.track_order(rising, falling) is None


def bias_set(name):
    parameter_set = params.load(str(PARAMETER_SETS[name]))
    spec, = [spec for spec in parameter_set.cells if spec.kind == "mirror"]
    return parameter_set, spec.options


def bias_plans(parameter_set, options):
    plans, _ = mirror.floorplans("csdac8_bias", parameter_set.ring, *mirror.bias_rows(parameter_set, options), mirror.BIAS)
    return plans


def least_width(name):
    return min(plan.width for plan in bias_plans(*bias_set(name)))


def ports_of(cell):
    found = defaultdict(list)
    for label in cell.labels:
        if label.port:
            found[label.text].append(label)
    return found


@pytest.mark.parametrize("generous", [False, True])
@pytest.mark.parametrize("name", MIRROR_SETS)
def test_bias_holds_the_bias_netlist_and_writes_its_tcl(name, generous):
    parameter_set, options = bias_set(name)
    width = 1000000 if generous else least_width(name)
    cell, netlist, subcells = mirror.bias_layout("csdac8_bias", parameter_set, options, width)
    expected = mirror.bias_netlist("csdac8_bias", parameter_set, options)
    assert netlist.ports == expected.ports == mirror.BIAS_PORTS
    assert netlist.devices == expected.devices
    assert all(device.gate != "VBN" or device.drain != "NR" for device in netlist.devices)
    assert cell.bbox().width <= width and (generous or cell.bbox().width == width)
    assert [ring.name for ring, _ in subcells] == ["guard_ring_csdac8_bias_nwell", "guard_ring_csdac8_bias"]
    for drawn in [ring for ring, _ in subcells] + [cell]:
        assert f"load {drawn.name} -force" in geometry.magic_tcl(drawn)


@pytest.mark.parametrize("generous", [False, True])
@pytest.mark.parametrize("name", MIRROR_SETS)
def test_bias_ports_are_spines_at_the_right_and_supplies_at_the_left(name, generous):
    parameter_set, options = bias_set(name)
    width = 1000000 if generous else least_width(name)
    cell, _, _ = mirror.bias_layout("csdac8_bias", parameter_set, options, width)
    ports = ports_of(cell)
    assert sorted(ports) == sorted(mirror.BIAS_PORTS) and all(len(labels) == 1 for labels in ports.values())
    outline = cell.bbox()

    spines = [ports[net][0].box for net in ("VBN", "NR", "VBC")]
    assert all(ports[net][0].layer == "m3" for net in ("VBN", "NR", "VBC"))
    assert all(spine.height > spine.width for spine in spines)
    assert len({(spine.y0, spine.y1) for spine in spines}) == 1
    others = [box for layer, box in cell.shapes if layer == "m3" and box not in spines and box.x0 < spines[0].x0]
    assert max(box.x1 for box in others) < min(spine.x0 for spine in spines)

    for net in ("VSS", "VDD"):
        label = ports[net][0]
        assert label.layer == "m2" and label.box.x0 == outline.x0
    vss, vdd = ports["VSS"][0].box, ports["VDD"][0].box
    assert vss.y1 + 140 <= vdd.y0


def test_bias_just_under_its_least_width_is_refused():
    parameter_set, options = bias_set("csdac8")
    least = least_width("csdac8")
    assert mirror.bias_layout("csdac8_bias", parameter_set, options, least)[0].bbox().width == least
    with pytest.raises(params.ParameterError, match=f"under {least / 1000} um, the least that holds its widest row"):
        mirror.bias_layout("csdac8_bias", parameter_set, options, least - 5)


@pytest.mark.parametrize("name", ["csdac8", "mirror_split", "mirror_wide"])
def test_bias_takes_the_fewest_shelves_that_fit(name):
    parameter_set, options = bias_set(name)
    plans = bias_plans(parameter_set, options)
    least = min(plan.width for plan in plans)
    widths = [least, least + 10000, least + 30000, 114000, 1000000]
    counts = []
    for width in widths:
        cell, _, _ = mirror.bias_layout("csdac8_bias", parameter_set, options, width)
        fewest = min(len(plan.shelves) for plan in plans if plan.width <= width)
        chosen = mirror.choose(plans, width)
        assert cell.bbox() == chosen.cell.bbox() and len(chosen.shelves) == fewest
        counts.append(fewest)
    assert counts == sorted(counts, reverse=True) and counts[-1] == 1 < counts[0]


def test_the_dac_draws_its_bias_after_its_rings_within_the_array_width():
    parameter_set = params.load(str(PARAMETER_SETS["csdac8"]))
    _, _, drawn, _ = csdac8.build(parameter_set)
    names = [cell.name for cell in drawn]
    assert names.index("guard_ring_csdac8_bias_nwell") < names.index("csdac8_bias")
    assert names.index("guard_ring_csdac8_bias") < names.index("csdac8_bias")
    array, bias = drawn[names.index("csdac8_array")], drawn[names.index("csdac8_bias")]
    assert bias.bbox().width < array.bbox().width
    assert sorted(ports_of(bias)) == sorted(mirror.BIAS_PORTS)
