import dataclasses
import math
import shutil

import pytest

from embra import params, size
from embra.params import DeviceSize
from support import CASES, ROOT, run_embra

DAC_SET = ROOT / "params" / "csdac8.toml"


def stack(length, worst):
    cascode = DeviceSize("nfet", 6130, int(length * 1000), 1)
    branch = DeviceSize("nfet", 8000, 20000, 1)
    return size.StackRun(cascode, branch, 0.2, {"ss_hot": worst * 0.9, "ss_hot_high": worst, "ff_hot": worst * 0.95})


@pytest.mark.parametrize("order", [1, -1])
def test_the_shortest_cascode_within_the_knee_is_chosen(order):
    # The best is 0.050 % at 4 um; 3 um at 0.0525 % lies within 5 % of it, 2 um at 0.0526 % does not.
    tried = [stack(2, 0.0526), stack(3, 0.0525), stack(4, 0.050), stack(6, 0.055)][::order]
    assert size.choose_stack(tried).cascode.l == 3000


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_cascode_is_chosen_when_no_other_is_near(order):
    tried = [stack(1, 0.070), stack(4, 0.040)][::order]
    assert size.choose_stack(tried).cascode.l == 4000


def test_a_best_shift_just_past_the_share_of_the_row_fails():
    # Three quarters of the 0.098 % row is 0.0735 %.
    assert size.choose_stack([stack(4, 0.0735)]).cascode.l == 4000
    with pytest.raises(size.SizeError, match="over 0.0735 %"):
        size.choose_stack([stack(4, 0.0736), stack(6, 0.080)])


def test_sizes_are_written_in_place_keeping_comments(tmp_path):
    path = tmp_path / "csdac8.toml"
    shutil.copy(DAC_SET, path)
    before = path.read_text()
    result = size.Result(
        unit=size.sizing.UnitChoice(6.13, 4.6, 0.012, None),
        stack=dataclasses.replace(stack(3, 0.05), branch=DeviceSize("nfet", 8430, 20000, 1)),
        tried=(), prediction={},
    )
    size.write_sizes(path, result)
    written = params.load(str(path))
    assert (written.unit.w, written.unit.l) == (6130, 4600)
    assert (written.cascode.w, written.cascode.l) == (6130, 3000)
    mirror = [spec for spec in written.cells if spec.kind == "mirror"][0]
    assert (mirror.options["branch"].w, mirror.options["branch"].l) == (8430, 20000)
    comments = [line for line in before.splitlines() if line.startswith("#")]
    assert comments == [line for line in path.read_text().splitlines() if line.startswith("#")]


def test_a_set_without_a_branch_line_is_not_written(tmp_path):
    path = tmp_path / "csdac8.toml"
    path.write_text(DAC_SET.read_text().replace("branch = {", "branch  = {"))
    before = path.read_text()
    result = size.Result(size.sizing.UnitChoice(6.13, 4.6, 0.012, None), stack(3, 0.05), (), {})
    with pytest.raises(size.SizeError, match="one line 'branch"):
        size.write_sizes(path, result)
    assert path.read_text() == before


def test_a_segment_and_reference_of_different_unit_counts_are_refused(tmp_path):
    parameter_set = params.load(str(CASES / "params" / "rebuild.toml"))
    changed = dataclasses.replace(parameter_set, cells=tuple(
        dataclasses.replace(spec, options=dict(spec.options, units=16, rows=2)) if spec.kind == "unit_cell" else spec
        for spec in parameter_set.cells))
    with pytest.raises(size.SizeError, match="16 units but the reference stack 8"):
        size.bench_run(changed, "unit_cell_default.sp", size.TYPICAL, ["shift_pct"], tmp_path)


def test_a_set_without_sizing_targets_stops_with_one_message(tmp_path):
    result = run_embra("size", ROOT / "params" / "primitives.toml", "--no-write")
    assert result.returncode == 2
    assert result.stderr.strip().endswith("has no [sizing] table")


def test_a_sizing_target_that_is_not_a_number_stops(tmp_path):
    path = tmp_path / "csdac8.toml"
    path.write_text(DAC_SET.read_text().replace("sigma_pct = 1.2", 'sigma_pct = "1.2"'))
    result = run_embra("size", path, "--no-write")
    assert result.returncode == 2
    assert "sizing.sigma_pct = '1.2' is not a positive number" in result.stderr


# The branch width

def falling(width):
    """A hand-written source voltage that falls by 50 mV for each factor e of branch width."""
    return 0.5 - 0.05 * math.log(width)


def respond(monkeypatch, ladder=falling, picked=falling):
    """Put in place of the bench a response of the branch width, in um: one on the ladder, another off it."""
    def source_voltage(parameter_set, folder):
        width = size.cell_of(parameter_set, "mirror").options["branch"].w / 1000
        return ladder(width) if width in size.BRANCH_WIDTHS else picked(width)
    monkeypatch.setattr(size, "source_voltage", source_voltage)


def test_the_branch_width_is_interpolated_on_log_width_and_put_on_the_grid(monkeypatch, tmp_path):
    # 0.4 V lies between 4 um (0.431 V) and 8 um (0.396 V), at e**2 = 7.389 um, which the grid takes up to 7.39 um.
    respond(monkeypatch)
    branch, value = size.tune_branch(params.load(str(DAC_SET)), 0.4, str(tmp_path))
    assert (branch.w, branch.l, branch.fingers) == (7390, 20000, 1)
    assert value == pytest.approx(0.5 - 0.05 * math.log(7.39), abs=1e-12)


@pytest.mark.parametrize("offset", [0.0099, -0.0099])
def test_a_picked_width_just_inside_the_tolerance_holds(monkeypatch, tmp_path, offset):
    respond(monkeypatch, picked=lambda width: falling(width) + offset)
    branch, value = size.tune_branch(params.load(str(DAC_SET)), 0.4, str(tmp_path))
    assert branch.w == 7390 and abs(value - 0.4) <= size.SOURCE_TOLERANCE


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_a_picked_width_just_past_the_tolerance_fails(monkeypatch, tmp_path, offset):
    respond(monkeypatch, picked=lambda width: falling(width) + offset)
    with pytest.raises(size.SizeError, match="a branch of 7.39 um puts the sources at .* not within 0.01 V of 0.4 V"):
        size.tune_branch(params.load(str(DAC_SET)), 0.4, str(tmp_path))


@pytest.mark.parametrize("target, width", [(falling(1.0), 1000), (falling(32.0), 32000)])
def test_a_target_at_either_end_of_the_ladder_holds(monkeypatch, tmp_path, target, width):
    respond(monkeypatch)
    branch, value = size.tune_branch(params.load(str(DAC_SET)), target, str(tmp_path))
    assert branch.w == width and value == pytest.approx(target, abs=1e-12)


@pytest.mark.parametrize("target", [falling(1.0) + 1e-6, falling(32.0) - 1e-6, math.nan])
def test_a_target_out_of_the_ladder_fails(monkeypatch, tmp_path, target):
    respond(monkeypatch)
    with pytest.raises(size.SizeError, match="no branch width from 1.0 to 32.0 um puts the sources at"):
        size.tune_branch(params.load(str(DAC_SET)), target, str(tmp_path))


@pytest.mark.parametrize("ladder", [
    lambda width: math.nan if width == 16.0 else falling(width),
    lambda width: falling(width) + (0.1 if width == 8.0 else 0.0),
    lambda width: falling(min(width, 8.0)),
    lambda width: 0.3 + 0.05 * math.log(width),
])
def test_a_garbled_or_rising_ladder_fails(monkeypatch, tmp_path, ladder):
    respond(monkeypatch, ladder=ladder)
    with pytest.raises(size.SizeError, match="the source voltage does not fall as the branch widens"):
        size.tune_branch(params.load(str(DAC_SET)), 0.4, str(tmp_path))


def test_a_picked_width_that_reads_no_number_fails(monkeypatch, tmp_path):
    respond(monkeypatch, picked=lambda width: math.nan)
    with pytest.raises(size.SizeError, match="a branch of 7.39 um puts the sources at nan V"):
        size.tune_branch(params.load(str(DAC_SET)), 0.4, str(tmp_path))
