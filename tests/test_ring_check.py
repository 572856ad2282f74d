import dataclasses
import os
import subprocess

import pytest

from embra import build, params, ring_check
from support import PARAMETER_SETS, run_embra

CELL = "guard_ring"


@pytest.fixture(scope="module", params=sorted(PARAMETER_SETS))
def ring(request, tmp_path_factory):
    """The standalone guard ring of each parameter set, drawn by Magic; its Tcl is in tcl/ and its GDS in gds/."""
    parameter_set = params.load(str(PARAMETER_SETS[request.param]))
    only_ring = dataclasses.replace(parameter_set, cells=tuple(spec for spec in parameter_set.cells if spec.name == CELL))
    out = tmp_path_factory.mktemp(f"ring-{request.param}")
    build.write(only_ring, str(out), run_magic=True)
    return out


def redraw(ring, folder, change):
    """Draw a changed copy of the ring's Tcl with Magic and return the new GDS."""
    script = (ring / "tcl" / f"{CELL}.tcl").read_text()
    changed = change(script)
    assert changed != script
    for kind in ("tcl", "mag", "gds"):
        (folder / kind).mkdir(parents=True)
    (folder / "tcl" / f"{CELL}.tcl").write_text(changed)
    subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", build.magicrc(), str(folder / "tcl" / f"{CELL}.tcl")],
        cwd=folder / "mag", capture_output=True, stdin=subprocess.DEVNULL, timeout=120, check=True,
    )
    return folder / "gds" / f"{CELL}.gds"


def paint_before_save(*lines):
    return lambda script: script.replace("select clear\n", "\n".join(lines) + "\nselect clear\n")


def label_box(script, text):
    """The box line drawn just before a label."""
    lines = script.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"label {text} "):
            return lines[index - 1].split()[1:]
    raise AssertionError(f"no label {text}")


def check_ring(gds, cell=CELL):
    result = run_embra("check-ring", gds, cell)
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].split()[0] in ("PASS", "FAIL")
    assert result.returncode == (0 if lines[0].startswith("PASS") else 1)
    return lines[0]


def test_built_ring_passes(ring):
    assert check_ring(ring / "gds" / f"{CELL}.gds").startswith(f"PASS {CELL}: ")


def test_shorted_supplies_fail(ring, tmp_path):
    # A metal 1 bar from the VDD label's patch on the n+ ring to the VSS label's patch on the p+ ring.
    def short(script):
        vss, vdd = label_box(script, "VSS"), label_box(script, "VDD")
        return paint_before_save(f"box {vss[0]} {vdd[1]} {vss[2]} {vss[3]}", "paint m1")(script)

    line = check_ring(redraw(ring, tmp_path, short))
    assert line.startswith("FAIL") and "one net" in line


def test_ring_with_a_transistor_fails(ring, tmp_path):
    transistor = paint_before_save(
        "box 2um 2um 4um 3um", "paint ndiff",
        "box 2.8um 1.7um 3.1um 3.3um", "paint poly",
    )
    line = check_ring(redraw(ring, tmp_path, transistor))
    assert line.startswith("FAIL") and "1 device" in line and "nfet" in line


def test_ring_without_vdd_label_fails(ring, tmp_path):
    def unlabelled(script):
        return "\n".join(line for line in script.splitlines() if not line.startswith("label VDD ")) + "\n"

    line = check_ring(redraw(ring, tmp_path, unlabelled))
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
