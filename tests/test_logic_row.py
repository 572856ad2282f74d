from collections import Counter

import pytest

from embra import build, cells, geometry, params, tech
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
    placed = [p for column in columns for p in column.placements]
    netlist = logic_row.netlist("logic_row", columns)
    assert netlist.instances == [(p.name, p.kit_name, p.nets()) for p in placed]

    cell, drawn_netlist = logic_row.build("logic_row", pitch)
    assert drawn_netlist.instances == netlist.instances
    assert [(instance.name, instance.cell.name) for instance in cell.instances] == [(p.name, p.kit_name) for p in placed]
    assert all(instance.cell.kit for instance in cell.instances)
    assert [instance.flipped for instance in cell.instances] == [p.row == logic_row.LATCH_ROW for p in placed]


@pytest.mark.parametrize("pitch", [7360, 8280, 9200, 19320])
def test_the_first_ten_columns_are_drawn_below_and_the_other_nine_above_half_a_pitch_right(pitch):
    shift = pitch // 2 // logic_row.SITE * logic_row.SITE
    assert logic_row.upper_shift(pitch) == shift
    cell, _ = logic_row.build("logic_row", pitch)
    drawn = {instance.name: instance for instance in cell.instances}
    bases = {}
    for column in logic_row.plan(pitch):
        upper = column.segment >= 10
        x = (column.segment - 10) * pitch + shift if upper else column.x
        for placement in column.placements:
            instance = drawn[placement.name]
            assert instance.x == x + placement.x, placement.name
            gate_row = instance.y - (2 * logic_row.ROW_HEIGHT if instance.flipped else 0)
            bases.setdefault(upper, set()).add(gate_row)
    lower, upper = bases[False], bases[True]
    assert len(lower) == 1 and len(upper) == 1
    assert min(upper) > min(lower) + 2 * logic_row.ROW_HEIGHT + logic_row.CHANNEL_FLOOR


def test_every_port_is_labelled_once():
    cell, _ = logic_row.build("logic_row", 8280)
    ports = [label.text for label in cell.labels if label.port]
    assert sorted(ports) == sorted(logic_row.PORTS)


def test_switch_outputs_leave_at_the_top_on_metal_4_and_the_code_at_the_bottom_on_metal_2():
    cell, _ = logic_row.build("logic_row", 8280)
    outline = cell.bbox()
    for label in cell.labels:
        if label.text in logic_row.SWITCH_P + logic_row.SWITCH_N:
            assert label.layer == "m4" and label.box.y1 == outline.y1
        if label.text in logic_row.CODE + ["CLK"]:
            assert label.layer == "m2" and label.box.y0 == outline.y0
        if label.text == "VSS":
            assert label.layer == "m2" and label.box.x0 == outline.x0
        if label.text == "VDD":
            assert label.layer == "m1" and label.box.x0 == outline.x0
    assert "label SWP0 FreeSans 0.2um 0 0 0 c metal4" in geometry.magic_tcl(cell)


def switch_pins(cell):
    return sorted(label.box.centre[0] for label in cell.labels if label.text in logic_row.SWITCH_P + logic_row.SWITCH_N)


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_switch_pins_stand_apart_at_the_top(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    xs = switch_pins(cell)
    assert len(xs) == 2 * logic_row.SEGMENTS
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 900


def test_the_switch_pins_at_the_dac_pitch():
    cell, _ = logic_row.build("logic_row", 8280)
    assert cell.bbox() == geometry.Box(-1600, 0, 84400, cell.bbox().y1)
    pins = {label.text: label.box.centre[0] for label in cell.labels if label.layer == "m4"}
    assert [pins[f"SWP{segment}"] for segment in (0, 9, 10, 18)] == [5775, 80295, 9915, 76155]
    assert [pins[f"SWN{segment}"] - pins[f"SWP{segment}"] for segment in range(logic_row.SEGMENTS)] == [1370] * 19


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_every_switch_line_is_as_long_as_the_others(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    top = cell.bbox().y1
    lines = [box for layer, box in cell.shapes if layer == "m4" and box.y1 == top and box.width == logic_row.LINE_WIDTH
             and box.height > logic_row.LINE_WIDTH]
    assert len(lines) == 2 * logic_row.SEGMENTS
    assert len({box.y0 for box in lines}) == 1


def test_every_logic_input_is_driven():
    outputs = {"X", "Q", "Q_N", "HI", "LO"}
    placements = [placement for column in logic_row.plan(8280) for placement in column.placements]
    driven = set(logic_row.PORTS) | {net for p in placements for pin, net in p.pins if pin in outputs}
    floating = [f"{p.name}.{pin} on {net}" for p in placements for pin, net in p.pins
                if pin not in outputs and net not in driven]
    assert floating == []


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_every_legal_pitch_draws_ten_pitches_wide_with_its_shift_and_straps(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    straps = 2 * 2 * (logic_row.STRAP_GAP + logic_row.STRAP_WIDTH)
    assert 10 * pitch <= cell.bbox().width <= 10 * pitch + logic_row.upper_shift(pitch) + straps


def test_the_row_fits_under_the_source_array_at_the_dac_pitch():
    cell, _ = logic_row.build("logic_row", 8280)
    assert cell.bbox().width <= 92000


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_drawn_taps_stand_at_most_the_tap_distance_apart_in_each_half_row(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    rows = {}
    for instance in cell.instances:
        box = instance.bbox()
        rows.setdefault(box.y0, []).append(box)
    assert len(rows) == 4
    for boxes in rows.values():
        left, right = min(box.x0 for box in boxes), max(box.x1 for box in boxes)
        taps = sorted(box.x0 for box in boxes if box.width == logic_row.KIT_CELLS[logic_row.TAP][0])
        assert taps[0] == left
        ends = taps + [right]
        assert max(b - a for a, b in zip(ends, ends[1:])) <= logic_row.TAP_PITCH


def inside(box, boxes):
    return any(other.x0 <= box.x0 and other.y0 <= box.y0 and box.x1 <= other.x1 and box.y1 <= other.y1
               for other in boxes)


def joined_nets(pitch):
    nets = [set(), set()]
    for column in logic_row.plan(pitch):
        for placement in column.placements:
            nets[column.segment >= 10].update(net for pin, net in placement.pins if pin not in ("Q", "Q_N"))
    lower, upper = nets
    return (lower & upper) | {net for net in upper - lower if net in logic_row.PORTS}


@pytest.mark.parametrize("pitch", [7360, 8280, 10580, 19320])
def test_each_via3_sits_on_metal_3_and_metal_4(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    layers = {}
    for layer, box in cell.shapes:
        layers.setdefault(layer, []).append(box)
    assert len(joined_nets(pitch)) == 17
    assert len(layers["via3"]) == 2 * logic_row.SEGMENTS + 2 * len(joined_nets(pitch))
    for via in layers["via3"]:
        assert inside(via, layers["m3"]) and inside(via.grow(tech.MET4_OVER_VIA3), layers["m4"])


@pytest.mark.parametrize("pitch", LEGAL_PITCHES)
def test_joins_keep_clear_of_the_switch_lines(pitch):
    cell, _ = logic_row.build("logic_row", pitch)
    top = cell.bbox().y1
    joins = [box.centre[0] for layer, box in cell.shapes if layer == "m4" and box.y1 < top]
    assert len(joins) == len(joined_nets(pitch))
    assert min(abs(join - switch) for join in joins for switch in switch_pins(cell)) >= logic_row.JOIN_CLEARANCE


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


def line(net, x, y0=0, y1=1000):
    return logic_row.Line(net, x, y0, y1)


@pytest.mark.parametrize("reverse", [False, True])
def test_metal_4_lines_of_two_nets_stand_a_pitch_apart(reverse):
    apart = [line("A", 0), line("B", logic_row.LINE_PITCH), line("A", -tech.MET4_SPACE)]
    logic_row.check_lines(apart[::-1] if reverse else apart)
    close = [line("A", 0), line("B", logic_row.LINE_PITCH - 5)]
    with pytest.raises(logic_row.PlanError, match="closer than 0.63 um"):
        logic_row.check_lines(close[::-1] if reverse else close)


def test_metal_4_lines_one_above_the_other_may_share_an_x():
    logic_row.check_lines([line("A", 0, 0, 1000), line("B", 0, 1000 + 300, 2000)])
    with pytest.raises(logic_row.PlanError, match="lines of A and B meet at x = 0.0 um"):
        logic_row.check_lines([line("A", 0, 0, 1000), line("B", 0, 1000 + 295, 2000)])


@pytest.mark.parametrize("reverse", [False, True])
def test_top_pins_stand_0_9_um_apart(reverse):
    apart = [("SWP0", 0), ("SWN0", 900), ("SWP1", 1800)]
    logic_row.check_top_pins(apart[::-1] if reverse else apart)
    close = [("SWP0", 0), ("SWN0", 895)]
    with pytest.raises(logic_row.PlanError, match="top pins SWP0 and SWN0 at x = 0.0 and 0.895 um are closer than 0.9 um"):
        logic_row.check_top_pins(close[::-1] if reverse else close)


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


def spot(net, x, row=logic_row.GATE_ROW):
    return (net, x, 1000, row)


def test_nets_in_both_halves_and_ports_only_above_are_joined_clear_of_the_switch_lines():
    clearance = logic_row.JOIN_CLEARANCE
    lower = [spot("A", 0), spot("SWP0", 5000), spot("B", 9000), spot("C", 9500)]
    upper = [spot("A", 3000), spot("B", 20000), spot("D0", 12000), spot("C", 20000), spot("SWN1", 15000)]
    joins = logic_row.place_joins(lower, upper, 20000)
    assert sorted(joins) == ["A", "B", "C", "D0"]
    assert all(abs(x - switch) >= clearance for x in joins.values() for switch in (5000, 15000))
    xs = sorted(joins.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= logic_row.LINE_PITCH

    # the places outside the outer switch lines go first, to the nets that they suit best
    assert joins["A"] == 5000 - clearance and joins["C"] == 15000 + clearance
    assert 9000 <= joins["B"] <= 20000 and abs(joins["D0"] - 12000) < logic_row.LINE_PITCH
    assert logic_row.place_joins(lower[::-1], upper[::-1], 20000) == joins


def test_the_outer_switch_lines_get_a_join_beside_them_even_past_the_row():
    assert logic_row.join_places([1200, 2400], 2400) == [1200 - logic_row.JOIN_CLEARANCE, 2400 + logic_row.JOIN_CLEARANCE]
    with pytest.raises(logic_row.PlanError, match="no switch lines"):
        logic_row.join_places([], 2400)


def test_more_nets_to_join_than_places_fails():
    lower = [spot("A", 500), spot("B", 600), spot("C", 700), spot("SWP0", 1200), spot("SWN0", 2400)]
    upper = [spot("A", 500), spot("B", 600)]
    assert sorted(logic_row.place_joins(lower, upper, 2400)) == ["A", "B"]
    with pytest.raises(logic_row.PlanError, match="3 nets need a metal-4 join between the half rows, and the switch "
                                                  "lines leave room for 2"):
        logic_row.place_joins(lower, upper + [spot("C", 700)], 2400)


def test_a_port_drops_from_its_leftmost_lower_pin_or_else_clear_of_the_stubs_near_its_join():
    lower = [spot("D1", 3000), spot("D1", 1000), spot("A", 5000), spot("A", 5400)]
    assert logic_row.port_drops(lower, {"D0": 5200, "A": 9000}, 10000) == {"D1": 1000, "D0": 5400 + logic_row.STUB_SPACING}
    crowded = [spot("A", 0), spot("A", 400), spot("A", 800)]
    with pytest.raises(logic_row.PlanError, match="no room for the metal-2 drop of D0 between 0 and 1.2 um"):
        logic_row.port_drops(crowded, {"D0": 400}, 800 + logic_row.STUB_SPACING - 20)
    assert logic_row.port_drops(crowded, {"D0": 400}, 800 + logic_row.STUB_SPACING) == {"D0": 800 + logic_row.STUB_SPACING}


def test_a_port_with_neither_a_track_nor_a_drop_fails():
    half = logic_row.Half((), 0, 1000, [spot("D0", 500)], {}, 5000)
    with pytest.raises(logic_row.PlanError, match="pin on net D0 at x = 0.5 um reaches neither a track nor a port"):
        logic_row.draw_pins(geometry.Cell("row"), half, {})
