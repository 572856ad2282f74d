import re

import pytest

from embra import params, tech
from embra.cells import head, unit_cell
from support import CASES, ROOT, load_script, run_embra

head_sweep = load_script(CASES / "head_sweep.py", "head_sweep")
NFET = tech.DEVICES["nfet"]


def committed(set_name):
    return params.load(str(CASES / "params" / f"{set_name}.toml"))


def all_sets():
    return {set_name: committed(set_name) for set_name in head_sweep.SETS}


def widest_sets(device):
    return [set_name for set_name, chosen in head_sweep.SETS.items() if chosen[device]["w"] == head_sweep.WIDEST]


def test_committed_sweep_is_what_its_generator_writes():
    for set_name in head_sweep.SETS:
        assert (CASES / "params" / f"{set_name}.toml").read_text() == head_sweep.parameter_set(set_name)
    assert (CASES / "signoff" / "head_sweep.toml").read_text() == head_sweep.configuration()
    written = sorted(path.stem for path in (CASES / "params").glob("head_sweep_*.toml"))
    assert written == sorted(head_sweep.SETS)


def test_make_runs_every_set():
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^HEAD_SETS \?= (.*)$", makefile, re.MULTILINE).group(1).split()
    assert listed == list(head_sweep.SETS)


def test_every_set_holds_sixteen_heads_of_one_to_sixteen_units():
    for set_name, parameter_set in all_sets().items():
        cells = parameter_set.cells
        assert [spec.name for spec in cells] == [f"head_{units:02d}" for units in range(1, 17)], set_name
        assert [spec.options["units"] for spec in cells] == list(range(1, 17)), set_name
        assert all(spec.kind == "unit_cell" and spec.options["sources"] is False for spec in cells), set_name


def test_sweep_reaches_both_ends_of_the_cascode_length():
    lengths = {parameter_set.cascode.l for parameter_set in all_sets().values()}
    assert {NFET["min_l"], NFET["max_l"]} <= lengths
    assert (NFET["min_l"], NFET["max_l"]) == (150, 20000)


def test_sweep_takes_fold_one_and_one_row():
    found = set()
    for parameter_set in all_sets().values():
        spec = parameter_set.cells[-1]
        column = unit_cell.column(parameter_set, spec.options["units"], spec.options["fold"])
        rows = head.fold_rows(column.fingers, column.fold)
        if rows == [1] * column.fingers:
            found.add("fold 1")
        if rows == [column.fingers]:
            found.add("one row")
    assert found == {"fold 1", "one row"}


def test_one_and_three_fingers_a_unit_each_leave_a_partial_top_row():
    partial = set()
    for parameter_set in all_sets().values():
        for spec in parameter_set.cells:
            fold = spec.options["fold"]
            if fold is None:
                continue
            rows = head.fold_rows(spec.options["units"] * parameter_set.cascode.fingers, fold)
            if len(rows) > 1 and rows[-1] < fold:
                partial.add(parameter_set.cascode.fingers)
    assert {1, 3} <= partial


def test_switch_at_its_least_and_with_several_fingers():
    switches = [parameter_set.switch for parameter_set in all_sets().values()]
    assert any((s.w, s.l, s.fingers) == (NFET["min_w"], NFET["min_l"], 1) for s in switches)
    assert any(s.fingers > 1 for s in switches)


def test_sweep_takes_both_ring_sizes():
    rings = {(parameter_set.ring.width, parameter_set.ring.clearance) for parameter_set in all_sets().values()}
    assert rings == {(290, 300), (1130, 840)}

    # The least values that a parameter set accepts.
    assert (290, 300) == (tech.LICON + 2 * tech.DIFF_OVER_LICON_END, tech.DIFF_SPACE + 30)


@pytest.mark.parametrize("device", ["cascode", "switch"])
def test_widest_widths_are_those_of_row_distances(device):
    chosen = widest_sets(device)
    assert chosen
    for set_name in chosen:
        parameter_set = committed(set_name)
        distance, widest = head.row_distances(parameter_set, False)[device]
        assert getattr(parameter_set, device).w == widest, set_name
        assert distance < head.TAP_REACH, set_name


@pytest.mark.parametrize("device", ["cascode", "switch"])
def test_ten_nm_past_the_widest_is_refused_with_one_message(device, tmp_path):
    set_name = widest_sets(device)[0]
    text = (CASES / "params" / f"{set_name}.toml").read_text()
    w = getattr(committed(set_name), device).w
    section = f"[{device}]\nw = {head_sweep.um(w)}\n"
    assert text.count(section) == 1
    past = tmp_path / "past.toml"
    past.write_text(text.replace(section, f"[{device}]\nw = {head_sweep.um(w + 10)}\n"))

    out = tmp_path / "out"
    result = run_embra("build", past, "--out", out, "--no-magic")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "LU.2" in lines[0]
    assert f"{device}.w = {(w + 10) / 1000} um" in lines[0]
    assert f"the widest it may be is {w / 1000} um" in lines[0]
    assert not out.exists()


@pytest.mark.parametrize("set_name", list(head_sweep.SETS))
def test_committed_sets_build(set_name, tmp_path):
    out = tmp_path / "out"
    result = run_embra("build", CASES / "params" / f"{set_name}.toml", "--out", out, "--no-magic")
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in (out / "spice").glob("head_*.spice")) == [f"head_{units:02d}" for units in range(1, 17)]
