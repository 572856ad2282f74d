import os
import shutil
import subprocess
import sys

import pytest

from support import ROOT

FAULTS = ROOT / "tests" / "faults"
DAC_FAULTS = ("narrow_msb", "shorted_cascode", "shorted_cascode_all")
HEADS = ("head_1", "head_2", "head_4", "head_8", "head_16")


def subckts(path):
    """Each subcircuit's device and instance lines, split into words."""
    found = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return found


def build(folder, patch=None):
    """The DAC set built without Magic from a copy of the library, patched first if asked."""
    shutil.copytree(ROOT / "embra", folder / "embra")
    shutil.copytree(ROOT / "params", folder / "params")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{patch}.patch")], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run(
        [sys.executable, "-m", "embra.cli", "build", "params/csdac8.toml", "--out", "build", "--no-magic"],
        cwd=folder, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(folder)), timeout=300,
    )
    assert result.returncode == 0, result.stderr
    return subckts(folder / "build" / "spice" / "embra_csdac8.spice")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("name", DAC_FAULTS)
def test_patch_says_it_is_a_deliberate_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:")


def cascode_nets(devices):
    """Drain and source of each device whose gate is VBC."""
    return {(words[1], words[3]) for words in devices if words[0].startswith("X") and words[2] == "VBC"}


def test_clean_heads_keep_their_cascodes(clean):
    for head in HEADS:
        assert cascode_nets(clean[head]) == {("NC", "NS")}, head


def test_shorted_cascode_joins_one_thermometer_head(tmp_path, clean):
    patched = build(tmp_path, "shorted_cascode")
    for head in HEADS:
        assert patched[head] == clean[head], head
    assert cascode_nets(patched["head_16_shorted"]) == {("NS", "NS")}
    assert not any("NC" in words for words in patched["head_16_shorted"])

    users = [words[0] for words in patched["embra_csdac8"] if words[-1] == "head_16_shorted"]
    assert users == ["Xhead7"]
    assert sum(words[-1] == "head_16" for words in patched["embra_csdac8"]) == 14


def test_shorted_cascode_all_joins_every_head(tmp_path, clean):
    patched = build(tmp_path, "shorted_cascode_all")
    for head in HEADS:
        assert cascode_nets(patched[head]) == {("NS", "NS")}, head
        assert not any("NC" in words for words in patched[head]), head
    assert patched["csdac8_array"] == clean["csdac8_array"]
    assert patched["embra_csdac8"] == clean["embra_csdac8"]


def test_narrow_msb_narrows_one_segment(tmp_path, clean):
    patched = build(tmp_path, "narrow_msb")
    changed = [(old, new) for old, new in zip(clean["csdac8_array"], patched["csdac8_array"]) if old != new]
    assert len(changed) == 16
    assert all(new[6] == "w=5.515" and old[6] == "w=6.13" for old, new in changed)
