from collections import defaultdict

import pytest

from embra import cells, params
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
    assert {"default", "rebuild", "mirror_least", "mirror_long", "mirror_many", "mirror_wide"} <= set(MIRROR_SETS)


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
