from collections import Counter

import pytest

from embra import build, cells, geometry, params
from embra.cells import logic_row
from support import CASES

LEGAL_PITCHES = list(range(7360, 19320 + 1, logic_row.SITE))
SETS = {7360: "logic_least", 10580: "logic_two_taps", 19320: "logic_widest"}


def test_the_legal_pitches_run_from_one_latch_to_two_tap_distances():
    assert logic_row.least_pitch() == 7360
    assert len(LEGAL_PITCHES) == 27


@pytest.mark.parametrize("pitch", [7360, 8280, 10580, 19320])
def test_every_segment_has_one_column_and_one_latch(pitch):
    columns = logic_row.plan(pitch)
    assert [column.segment for column in columns] == list(range(logic_row.SEGMENTS))
    assert [column.x for column in columns] == [segment * pitch for segment in range(logic_row.SEGMENTS)]
    for column in columns:
        latches = [placement for placement in column.placements if placement.cell == "dlxbp_1"]
        assert len(latches) == 1
        pins = dict(latches[0].pins)
        assert (pins["Q"], pins["Q_N"], pins["GATE"]) == (f"SWP{column.segment}", f"SWN{column.segment}", "CLKB")


@pytest.mark.parametrize("pitch", [7360, 8280, 10580, 19320])
def test_each_row_of_a_column_is_filled_from_edge_to_edge(pitch):
    for column in logic_row.plan(pitch):
        for row in (logic_row.GATE_ROW, logic_row.LATCH_ROW):
            x = 0
            for placement in sorted((p for p in column.placements if p.row == row), key=lambda p: p.x):
                assert placement.x == x, placement
                x += placement.width
            assert x == pitch


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_taps_stand_at_most_the_tap_distance_apart(pitch):
    for row in (logic_row.GATE_ROW, logic_row.LATCH_ROW):
        taps = [column.x + placement.x for column in logic_row.plan(pitch) for placement in column.placements
                if placement.row == row and placement.cell == logic_row.TAP]
        ends = taps + [logic_row.SEGMENTS * pitch]
        assert taps[0] == 0
        assert max(b - a for a, b in zip(ends, ends[1:])) <= logic_row.TAP_PITCH


@pytest.mark.parametrize("pitch", [7360, 9200, 19320])
def test_netlist_and_drawing_hold_the_instances_of_the_plan(pitch):
    columns = logic_row.plan(pitch)
    placed = [(column.x + p.x, p) for column in columns for p in column.placements]
    netlist = logic_row.netlist("logic_row", columns)
    assert netlist.instances == [(p.name, p.kit_name, p.nets()) for _, p in placed]

    cell, drawn_netlist = logic_row.build("logic_row", pitch)
    assert drawn_netlist.instances == netlist.instances
    assert [(instance.name, instance.cell.name, instance.x) for instance in cell.instances] == \
        [(p.name, p.kit_name, x) for x, p in placed]
    assert all(instance.cell.kit for instance in cell.instances)
    assert [instance.flipped for instance in cell.instances] == [p.row == logic_row.LATCH_ROW for _, p in placed]


def test_every_port_is_labelled_once():
    cell, _ = logic_row.build("logic_row", 8280)
    ports = [label.text for label in cell.labels if label.port]
    assert sorted(ports) == sorted(logic_row.PORTS)


def test_switch_outputs_leave_at_the_top_and_the_code_at_the_bottom():
    cell, _ = logic_row.build("logic_row", 8280)
    outline = cell.bbox()
    for label in cell.labels:
        if label.text in logic_row.SWITCH_P + logic_row.SWITCH_N:
            assert label.layer == "m2" and label.box.y1 == outline.y1
        if label.text in logic_row.CODE + ["CLK"]:
            assert label.layer == "m2" and label.box.y0 == outline.y0


def test_every_logic_input_is_driven():
    outputs = {"X", "Q", "Q_N", "HI", "LO"}
    placements = [placement for column in logic_row.plan(8280) for placement in column.placements]
    driven = set(logic_row.PORTS) | {net for p in placements for pin, net in p.pins if pin in outputs}
    floating = [f"{p.name}.{pin} on {net}" for p in placements for pin, net in p.pins
                if pin not in outputs and net not in driven]
    assert floating == []


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_every_legal_pitch_draws_with_its_stubs_apart(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    assert cell.bbox().width >= logic_row.SEGMENTS * pitch


@pytest.mark.parametrize("pitch", [7360, 19320])
def test_each_pitch_limit_builds(pitch):
    parameter_set = params.load(str(CASES / "params" / f"{SETS[pitch]}.toml"))
    spec, = parameter_set.cells
    assert spec.options["pitch"] == pitch
    cell, netlist, directions, subcells = cells.build(spec, parameter_set)
    assert subcells == [] and directions == logic_row.DIRECTIONS
    assert len([name for name, kit_name, _ in netlist.instances if kit_name.endswith("dlxbp_1")]) == logic_row.SEGMENTS


@pytest.mark.parametrize("pitch, words", [
    (7360 - logic_row.SITE, ["6.9 um is under 7.36 um", "dlxbp_1"]),
    (19320 + logic_row.SITE, ["19.78 um is over 19.32 um"]),
    (8000, ["8.0 um is not a whole number"]),
])
def test_just_past_each_pitch_limit_fails(pitch, words):
    with pytest.raises(logic_row.PlanError) as error:
        logic_row.plan(pitch)
    for word in words:
        assert word in str(error.value)


def stub(net, x, y0=0, y1=1000):
    return logic_row.Stub(net, x, y0, y1)


@pytest.mark.parametrize("reverse", [False, True])
def test_stubs_of_two_nets_stand_a_spacing_apart(reverse):
    apart = [stub("A", 0), stub("B", logic_row.STUB_SPACING)]
    logic_row.check_stubs(apart[::-1] if reverse else apart)
    close = [stub("A", 0), stub("B", logic_row.STUB_SPACING - 5)]
    with pytest.raises(logic_row.PlanError, match="closer than"):
        logic_row.check_stubs(close[::-1] if reverse else close)


def test_stubs_one_above_the_other_may_share_an_x():
    logic_row.check_stubs([stub("A", 0, 0, 1000), stub("B", 0, 1000 + 140, 2000)])
    with pytest.raises(logic_row.PlanError, match="meet"):
        logic_row.check_stubs([stub("A", 0, 0, 1000), stub("B", 0, 1000 + 135, 2000)])


def pin(net, x):
    return (net, x, 1000, logic_row.GATE_ROW)


def test_nets_a_track_gap_apart_share_a_track():
    # Each net's track runs from its first via's pad to its last one's, at least TRACK_LEAST long.
    length = 2000
    first = [pin("A", 0), pin("A", length)]
    right = length + logic_row.TRACK_WIDTH + logic_row.TRACK_GAP
    assert logic_row.pack_tracks(first + [pin("B", right), pin("B", right + length)]) == {"A": 0, "B": 0}
    assert logic_row.pack_tracks(first + [pin("B", right - 5), pin("B", right + length)]) == {"A": 0, "B": 1}


def test_a_short_track_is_lengthened_to_the_least_area():
    left, right = logic_row.track_ends(1000, 1100)
    assert right - left >= logic_row.TRACK_LEAST
    assert (right - left) * logic_row.TRACK_WIDTH >= 240000


def test_single_pins_take_no_track_and_switch_outputs_none():
    pins = [pin("D0", 0), pin("SWP0", 1000), pin("SWP0", 3000), pin("A", 5000), pin("A", 7000)]
    assert logic_row.pack_tracks(pins) == {"A": 0}


def test_a_flipped_kit_instance_is_drawn_upside_down_and_not_built():
    latch = geometry.kit_cell("sky130_fd_sc_hd__dlxbp_1", 6900, 2720)
    parent = geometry.Cell("row")
    parent.place(latch, "upper", 0, 5440, flipped=True)
    assert parent.bbox() == geometry.Box(0, 2720, 6900, 5440)
    assert "getcell sky130_fd_sc_hd__dlxbp_1 child 0 0 v" in geometry.magic_tcl(parent)
    with pytest.raises(ValueError, match="kit cell"):
        geometry.magic_tcl(latch)


def test_a_cell_waits_for_its_own_subcells_but_not_for_kit_cells(monkeypatch):
    inner = geometry.Cell("inner", shapes=[("m1", geometry.Box(0, 0, 100, 100))])
    parent = geometry.Cell("parent")
    parent.place(inner, "a", 0, 0)
    parent.place(geometry.kit_cell("sky130_fd_sc_hd__fill_1", 460, 2720), "b", 0, 0)
    order = []
    monkeypatch.setattr(build, "run_magic", lambda cell, *rest: order.append(cell.name))
    build.run_all([(parent, None, {}), (inner, None, {})], "tcl", "gds", "rc")
    assert order == ["inner", "parent"]


def test_no_kit_cell_is_among_the_built_views(tmp_path):
    names = build.write(params.load(str(CASES / "params" / "logic_least.toml")), str(tmp_path), run_magic=False)
    assert names == ["logic_row"]
    assert sorted(path.name for path in (tmp_path / "spice").iterdir()) == ["logic_row.spice"]
    counts = Counter(line.split()[-1] for line in (tmp_path / "spice" / "logic_row.spice").read_text().splitlines()
                     if line.startswith("X"))
    assert counts["sky130_fd_sc_hd__dlxbp_1"] == logic_row.SEGMENTS
