import os
import shutil
import subprocess
import sys

import pytest

from embra import ring_check
from support import PARAMETER_SETS, RING_SETS, ROOT, run_embra

CELL = "guard_ring"
FAULTS = ROOT / "tests" / "faults"


RING_ONLY = (
    "import dataclasses, sys\n"
    "from embra import build, params\n"
    "parameter_set = params.load(sys.argv[1])\n"
    "only_ring = dataclasses.replace(parameter_set, cells=tuple(s for s in parameter_set.cells if s.name == sys.argv[2]), block=None)\n"
    "build.write(only_ring, sys.argv[3], run_magic=True)\n"
)


def draw_ring(parameter_set, folder, package=ROOT):
    """The standalone ring of a parameter set, drawn by Magic with the package in the given folder."""
    # Run from the output's folder, because python -c puts the working folder ahead of PYTHONPATH.
    out = folder / "out"
    subprocess.run(
        [sys.executable, "-c", RING_ONLY, str(PARAMETER_SETS[parameter_set]), CELL, str(out)],
        cwd=folder, env=dict(os.environ, PYTHONPATH=str(package)), capture_output=True, text=True, timeout=300, check=True,
    )
    return out


@pytest.fixture(scope="module", params=RING_SETS)
def ring(request, tmp_path_factory):
    """The ring's Tcl in tcl/ and its GDS in gds/."""
    return draw_ring(request.param, tmp_path_factory.mktemp(f"ring-{request.param}"))


def draw_with_fault(parameter_set, folder, fault):
    """Draw the ring with a copy of the package that carries one deliberate test bug."""
    copy = folder / "package"
    shutil.copytree(ROOT / "embra", copy / "embra", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / fault)], cwd=copy, check=True, timeout=60)
    return draw_ring(parameter_set, folder, copy) / "gds" / f"{CELL}.gds"


def check_ring(gds, cell=CELL):
    result = run_embra("check-ring", gds, cell)
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].split()[0] in ("PASS", "FAIL")
    assert result.returncode == (0 if lines[0].startswith("PASS") else 1)
    return lines[0]


def test_built_ring_passes(ring):
    assert check_ring(ring / "gds" / f"{CELL}.gds").startswith(f"PASS {CELL}: ")


@pytest.mark.parametrize("parameter_set", RING_SETS)
def test_shorted_supplies_fail(parameter_set, tmp_path):
    line = check_ring(draw_with_fault(parameter_set, tmp_path, "shorted_ring.patch"))
    assert line.startswith("FAIL") and "one net" in line


@pytest.mark.parametrize("parameter_set", RING_SETS)
def test_ring_with_a_transistor_fails(parameter_set, tmp_path):
    line = check_ring(draw_with_fault(parameter_set, tmp_path, "ring_transistor.patch"))
    assert line.startswith("FAIL") and "1 device" in line and "nfet" in line


@pytest.mark.parametrize("parameter_set", RING_SETS)
def test_ring_without_vdd_label_fails(parameter_set, tmp_path):
    line = check_ring(draw_with_fault(parameter_set, tmp_path, "unlabelled_vdd.patch"))
    assert line.startswith("FAIL") and "no net labelled VDD" in line


def test_missing_gds_fails(tmp_path):
    line = check_ring(tmp_path / "absent.gds")
    assert line.startswith("FAIL") and "no such GDS file" in line


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_garbled_gds_fails(garble, ring, tmp_path):
    whole = (ring / "gds" / f"{CELL}.gds").read_bytes()
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(whole[: len(whole) // 2] if garble == "truncated" else b"not a stream file\n" * 40)
    line = check_ring(gds)
    assert line.startswith("FAIL") and "magic reported" in line


def test_other_cell_name_fails(ring):
    line = check_ring(ring / "gds" / f"{CELL}.gds", "no_such_ring")
    assert line.startswith("FAIL") and "no cell named no_such_ring" in line


def test_magic_timeout_fails(ring):
    verdict = ring_check.check(str(ring / "gds" / f"{CELL}.gds"), CELL, timeout=0.01)
    assert not verdict.passed and "did not finish" in verdict.reason


def test_missing_kit_fails(ring, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.fspath(ring / "no_kit_here"))
    verdict = ring_check.check(str(ring / "gds" / f"{CELL}.gds"), CELL)
    assert not verdict.passed and "sky130A.magicrc" in verdict.reason


@pytest.mark.parametrize("ext, spice, reason", [
    ("", ".subckt guard_ring VSS VDD\n.ends\n", "no tech line"),
    ("tech sky130A\nnode \"VSS\n", ".subckt guard_ring VSS VDD\n.ends\n", "cannot read"),
    ("tech sky130A\nnode \"VSS\" 0\nnode \"VDD\" 0\n", "", "no subcircuit guard_ring"),
    ("tech sky130A\nnode \"VSS\" 0\nnode \"VDD\" 0\n", ".subckt guard_ring VSS VDD\n", "without its .ends"),
    ("tech sky130A\nnode \"VSS\" 0\nnode \"VDD\" 0\n", ".subckt guard_ring VSS VDD\n%garbage\n.ends\n", "cannot read"),
])
def test_unparsed_extraction_fails(ext, spice, reason):
    with pytest.raises(ring_check.CheckFailed, match=reason):
        ring_check.ext_nets(ext)
        ring_check.spice_devices(spice, CELL)


def test_subcircuit_instance_is_no_device():
    spice = ".subckt inner A\n.ends\n.subckt guard_ring VSS VDD\nX1 VSS inner\n.ends\n"
    assert ring_check.spice_devices(spice, CELL) == []
    assert ring_check.spice_devices(spice.replace(".ends\n", "R1 A A 1\n.ends\n", 1), CELL) == ["R1 A A 1"]
