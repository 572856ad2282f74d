import json
import shutil
import subprocess

import pytest

from support import ROOT, run_embra


@pytest.fixture
def project(tmp_path):
    """A copy of what signoff's rebuilt check reads, with the symbols built fresh in its build folder.

    We build the symbols rather than copy build/xschem, because a fresh clone runs
    pytest before anything is built.
    """
    copy = tmp_path / "project"
    for folder in ("signoff", "params", "xschem"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = run_embra("build", "params/primitives.toml", "--out", "build", "--no-magic", cwd=copy)
    assert result.returncode == 0, result.stderr
    return copy


def run_rebuilt(project):
    out = project.parent / "signoff"
    result = subprocess.run(
        ["signoff", "run", "signoff/primitives.toml", "--only", "rebuilt", "-j", "1", "--out", str(out)],
        cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
    )
    last = result.stdout.strip().splitlines()[-1]
    return last, json.loads((out / "report.json").read_text())["checks"]["rebuilt"]


def test_rebuilt_passes_on_a_plain_copy(project):
    _, rebuilt = run_rebuilt(project)
    assert rebuilt["status"] == "pass"
    assert {item["name"] for item in rebuilt["items"]} >= {"xschem/unit_cell.sym", "xschem/guard_ring.sym"}


def test_renamed_port_fails_rebuilt(project):
    symbol = project / "xschem" / "unit_cell.sym"
    text = symbol.read_text()
    assert "{name=VBN dir=in}" in text
    symbol.write_text(text.replace("{name=VBN dir=in}", "{name=VBIAS dir=in}"))

    last, rebuilt = run_rebuilt(project)
    assert not last.startswith("SIGNOFF PASS")
    assert rebuilt["status"] == "fail"
    failed = [item["name"] for item in rebuilt["items"] if item["status"] == "fail"]
    assert failed == ["xschem/unit_cell.sym"]
