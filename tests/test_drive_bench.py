import os
import re

import pytest

from embra.benches import drive as bench
from support import CASES

CASE = CASES / "drive"
NETLIST = CASE / "switch_row.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETERS = dict(first="10f", second="12f", others="11f", on_share=1)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run's folder and header as signoff sets them, on the stand-in row."""
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    header(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return tmp_path


def header(folder, **changes):
    parameters = dict(PARAMETERS, **changes)
    lines = [".param vdd=1.8"] + [f".param {name}={value}" for name, value in parameters.items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")


def run_bench(capsys, program=bench.NGSPICE):
    status = bench.main(["--build", str(CASE)], program=program)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return status, figures, captured.err


def fake_ngspice(folder, output):
    """A program that prints output in place of ngspice's run."""
    printed = folder / "printed.txt"
    printed.write_text(output)
    program = folder / "fake_ngspice"
    program.write_text(f"#!/bin/sh\ncat '{printed}'\n")
    program.chmod(0o755)
    return str(program)


def good_output(**changes):
    values = {"full_scale_ua": 255.0, "vbc_v": 0.8}
    values.update({bench.figure_name(drive): 11.0 for drive in bench.drives()})
    values.update(changes)
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


# Figures

@pytest.mark.parametrize("first, second", [(10, 12), (12, 10)])
def test_known_capacitors_in_either_order(signoff_run, capsys, first, second):
    # 36 drives of 11 fF, SWP0 and SWN18 of 10 and 12 fF. The side holding 10 fF has a mean of
    # 208 / 19 fF and a spread of 100 x 1 / (208 / 19) = 9.135 %, the side holding 12 fF one of
    # 100 x 1 / (210 / 19) = 9.048 %, and the larger is the figure in both orders.
    header(signoff_run, first=f"{first}f", second=f"{second}f")
    status, figures, errors = run_bench(capsys)
    assert status == 0, errors
    assert figures["swp_ff_0"] == pytest.approx(first, rel=0.01)
    assert figures["swn_ff_18"] == pytest.approx(second, rel=0.01)
    for drive in bench.drives():
        if drive not in ("swp0", "swn18"):
            assert figures[bench.figure_name(drive)] == pytest.approx(11, rel=0.01), drive
    assert figures["drive_least_ff"] == pytest.approx(10, rel=0.01)
    assert figures["drive_most_ff"] == pytest.approx(12, rel=0.01)
    low, high = 100 * 19 / 208, 100 * 19 / 210
    assert figures["swp_spread_pct"] == pytest.approx(low if first == 10 else high, rel=0.01)
    assert figures["swn_spread_pct"] == pytest.approx(low if second == 10 else high, rel=0.01)
    assert figures["drive_spread_pct"] == pytest.approx(low, rel=0.01)
    assert figures["full_scale_ua"] == pytest.approx(255, rel=1e-6)


@pytest.mark.parametrize("on_share, printed", [(0.949, False), (0.951, True), (1.049, True), (1.051, False)])
def test_full_scale_within_5_pct(signoff_run, capsys, on_share, printed):
    header(signoff_run, on_share=on_share)
    status, figures, errors = run_bench(capsys)
    assert status == 0, errors
    if printed:
        assert figures["drive_spread_pct"] == pytest.approx(100 * 19 / 208, rel=0.01)
    else:
        assert figures == {} and "not within 5 %" in errors


def test_a_drive_that_reaches_nothing_leaves_no_figures(signoff_run, monkeypatch, capsys):
    netlist = signoff_run / "switch_row.spice"
    netlist.write_text(NETLIST.read_text().replace("cswn7 SWN7 VSS {others}\n", ""))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, figures, errors = run_bench(capsys)
    assert status == 0 and figures == {}
    assert "swn_ff_7 is 0 fF" in errors


def test_spread_picks_least_and_most_of_a_side_in_either_order():
    for low, high in (("swp_ff_3", "swp_ff_11"), ("swp_ff_11", "swp_ff_3")):
        found = bench.figures(bench.read_output(good_output(**{low: 9.0, high: 13.0})))
        mean = (9 + 13 + 17 * 11) / 19
        assert found["drive_least_ff"] == 9.0 and found["drive_most_ff"] == 13.0
        assert found["swp_spread_pct"] == pytest.approx(100 * 4 / mean, rel=1e-12)
        assert found["swn_spread_pct"] == 0.0


def test_spread_picks_the_larger_side_in_either_order():
    # One side spans 10 to 11 fF and the other 11 to 14 fF; the second is the figure whichever side holds it.
    for narrow, wide in (("swp", "swn"), ("swn", "swp")):
        found = bench.figures(bench.read_output(good_output(**{f"{narrow}_ff_5": 10.0, f"{wide}_ff_9": 14.0})))
        assert found["drive_spread_pct"] == pytest.approx(100 * 3 / ((14 + 18 * 11) / 19), rel=1e-12)
        assert found[f"{wide}_spread_pct"] == found["drive_spread_pct"]
        assert found[f"{narrow}_spread_pct"] < found["drive_spread_pct"]


# Inputs

def test_missing_netlist_fails(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_run / "missing.spice"))
    status, figures, errors = run_bench(capsys)
    assert status != 0 and figures == {}
    assert "no such netlist" in errors


@pytest.mark.parametrize("folder", [None, "missing"])
def test_missing_signoff_dir_fails(signoff_run, monkeypatch, capsys, folder):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR")
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(signoff_run / folder))
    status, figures, errors = run_bench(capsys)
    assert status != 0 and figures == {}
    assert "SIGNOFF_DIR" in errors


def test_missing_mirror_schematic_fails(signoff_run, capsys):
    status = bench.main(["--build", str(signoff_run / "elsewhere")], program="true")
    assert status != 0
    assert "no such mirror schematic" in capsys.readouterr().err


def test_wrong_ports_fail(signoff_run, monkeypatch, capsys):
    netlist = signoff_run / "switch_row.spice"
    netlist.write_text(NETLIST.read_text().replace(" SWN18 ", " SWN19 "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, _, errors = run_bench(capsys)
    assert status != 0 and "where the bench needs" in errors


def test_deck_follows_the_netlist_port_order():
    lines = bench.deck("header.spice", "row.spice", "mirror.spice", bench.read_ports(NETLIST))
    row = next(line for line in lines if line.startswith("xrow "))
    # NT2 is segment 0's drain line and NB1 segment 18's.
    assert row.startswith("xrow vdd 0 ioutn ioutp vbc ns18 ns17 ns16 ns15 ns4 ns12 ns1 ns13 ns3 ns11 ns9 ns6 ns8 ns2 ns10 ns5 ns14 ns0 ns7 swn0 ")
    assert row.endswith(" swp18 csdac8_switch_row")


# Output

GARBLES = {
    "not a number": (good_output().replace("swp_ff_4 = 1.100000e+01", "swp_ff_4 = 1.100000e+0x"), "not a number"),
    "line lost": (good_output().replace("swn_ff_9 = 1.100000e+01\n", ""), "no value for swn_ff_9"),
    "printed twice": (good_output() + "swp_ff_2 = 1.100000e+01\n", "swp_ff_2 twice"),
    "nan": (good_output().replace("swn_ff_0 = 1.100000e+01", "swn_ff_0 = nan"), "swn_ff_0 = nan"),
    "empty": ("", "no value for full_scale_ua"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_output_fails(signoff_run, capsys, garble):
    output, message = GARBLES[garble]
    status, figures, errors = run_bench(capsys, fake_ngspice(signoff_run, output))
    assert status != 0 and figures == {}
    assert message in errors


def test_good_output_through_the_fake_program(signoff_run, capsys):
    status, figures, errors = run_bench(capsys, fake_ngspice(signoff_run, good_output()))
    assert status == 0, errors
    assert figures["drive_spread_pct"] == 0.0 and figures["swp_ff_0"] == 11.0


@pytest.mark.parametrize("program, output", [("false", None), (None, "Error: no such vector i(vswp3)\n" + good_output())])
def test_a_failed_simulation_fails(signoff_run, capsys, program, output):
    program = program or fake_ngspice(signoff_run, output)
    status, figures, errors = run_bench(capsys, program)
    assert status == 1 and figures == {}
    assert "simulation failed" in errors


def test_the_run_keeps_its_deck_and_log(signoff_run, capsys):
    status, _, errors = run_bench(capsys)
    assert status == 0, errors
    folder = signoff_run / "run"
    assert (folder / bench.DECK).is_file() and (folder / bench.LOG).is_file()
    assert os.path.isfile(folder / ".spiceinit")
