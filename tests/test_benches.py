import re
import subprocess

import pytest

from support import CASES, ROOT

BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(bench, standin, parameters, tmp_path):
    """The bench's deck with a stand-in for its cell, run by ngspice; returns what it printed."""
    lines = ["* bench test", ".param vdd = 1.8"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    lines.append(f".include {CASES / 'benches' / standin}")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + (BENCHES / bench).read_text())

    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def unit_cell(tmp_path, **changes):
    parameters = dict(on_current="16u", positive_slope=0, negative_slope=0, positive_leak=0, negative_leak=0)
    parameters.update(changes)
    return run_bench("unit_cell_default.sp", "unit_cell_standin.sp", parameters, tmp_path)


def cc_array(tmp_path, **changes):
    parameters = dict(first_limit=1, error1=0, error2=0, error3=0, error4=0)
    parameters.update(changes)
    return run_bench("cc_array.sp", "cc_array_standin.sp", parameters, tmp_path)


@pytest.mark.parametrize("positive, negative", [(0.0012, 0.0013), (0.0013, 0.0012)])
def test_shift_is_the_worse_side(positive, negative, tmp_path):
    # A slope of 0.13 % a volt over 0.8 V is a shift of 0.104 %, just past the 0.098 % row.
    figures = unit_cell(tmp_path, positive_slope=positive, negative_slope=negative)
    assert figures["positive_shift_pct"] == pytest.approx(80 * positive, rel=1e-3)
    assert figures["negative_shift_pct"] == pytest.approx(80 * negative, rel=1e-3)
    assert figures["shift_pct"] == pytest.approx(0.104, rel=1e-3)


@pytest.mark.parametrize("positive, negative", [("30p", "2n"), ("2n", "30p")])
def test_off_current_is_the_worse_side(positive, negative, tmp_path):
    figures = unit_cell(tmp_path, positive_leak=positive, negative_leak=negative)
    assert figures["off_pa"] == pytest.approx(2000, rel=1e-3)


def test_unit_cell_prints_nothing_when_a_segment_misses_the_reference(tmp_path):
    figures = unit_cell(tmp_path, on_current="10u")
    assert "shift_pct" not in figures and "off_pa" not in figures


@pytest.mark.parametrize("errors, worst", [
    ((0.5, -0.7, 0.2), 0.7),
    ((-0.7, 0.5, 0.2), 0.7),
    ((0.2, 0.5, -0.7), 0.7),
    ((0.1, -0.05, 0.099), 0.1),
])
def test_ratio_is_the_largest_segment_error(errors, worst, tmp_path):
    figures = cc_array(tmp_path, error2=errors[0], error3=errors[1], error4=errors[2])
    assert figures["ratio_pct"] == pytest.approx(worst, rel=1e-3)
    assert figures["unit_error_pct"] == pytest.approx(errors[2], rel=1e-3)


def test_unit_error_keeps_its_sign_against_segment_one(tmp_path):
    # Segment 1 2 % high sets a unit 2 % high, so a true 1-unit segment reads 1/1.02 - 1 low.
    figures = cc_array(tmp_path, error1=2)
    assert figures["unit_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-3)


def test_cc_array_prints_nothing_when_segment_one_misses_8_ua(tmp_path):
    figures = cc_array(tmp_path, first_limit="4u")
    assert "ratio_pct" not in figures and "unit_error_pct" not in figures
