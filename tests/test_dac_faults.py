import difflib
import os
import shutil
import subprocess
import sys

import pytest

from support import ROOT

FAULTS = ROOT / "tests" / "faults"
DAC_FAULTS = ("narrow_msb", "shorted_cascode", "shorted_cascode_all")
HEADS = ("head_1", "head_2", "head_4", "head_8", "head_16")
NETLIST = "spice/embra_csdac8.spice"


def subckts(lines):
    """Each subcircuit's device and instance lines, split into words."""
    found = {}
    current = None
    for line in lines:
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
    """The lines of every file that the DAC set's build writes without Magic, by path under the build folder.

    The build runs on a copy of the library, patched first if asked.
    """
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
    out = folder / "build"
    return {str(path.relative_to(out)): path.read_text().splitlines() for path in sorted(out.rglob("*")) if path.is_file()}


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
    found = subckts(clean[NETLIST])
    for head in HEADS:
        assert cascode_nets(found[head]) == {("NC", "NS")}, head


# Netlists that the patches should give

def edited(lines, name, edit):
    """The lines with edit applied to each device and instance line of one subcircuit."""
    result = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == name
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            line = edit(line)
        result.append(line)
    return result


def joined(line):
    """A device line with the cascode's drain NC joined to its source NS."""
    return " ".join("NS" if word == "NC" else word for word in line.split())


def spice_files(files):
    return [path for path in files if path.startswith("spice/")]


def segment_128(files):
    """The instance line of Xhead7, the head of the thermometer segment that turns on at code 128."""
    return next(line for line in files[NETLIST] if line.startswith("Xhead7 "))


def narrow_msb(files):
    # NS of Xhead7 is the drain net of its segment's units. 10 % off 6.13 um is 5.517 um, 5.515 um on the 5 nm grid.
    drain = segment_128(files).split()[3]
    narrowed = lambda line: line.replace(" w=6.13 ", " w=5.515 ") if line.split()[1] == drain else line
    expected = dict(files)
    for path in spice_files(files):
        expected[path] = edited(files[path], "csdac8_array", narrowed)
    return expected


def subckt_block(lines, name):
    """Where the subcircuit's comment lines begin, where its .subckt line is, and where its .ends line is."""
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(number for number in range(start, len(lines)) if lines[number].split()[:1] == [".ends"])
    first = start
    while first > 0 and lines[first - 1].startswith("*"):
        first -= 1
    return first, start, end


def shorted_cascode(files):
    # A copy of head_16 with NC joined to NS, named head_16_shorted, stands just before the top level, and Xhead7 takes it.
    lines = files[NETLIST]
    first, start, end = subckt_block(lines, "head_16")
    copy = [line.replace("head_16", "head_16_shorted") for line in lines[first:start + 1]]
    copy += [joined(line) for line in lines[start + 1:end]] + [lines[end].replace("head_16", "head_16_shorted"), ""]
    top = subckt_block(lines, "embra_csdac8")[0]
    instance = segment_128(files)
    swapped = [instance.replace(" head_16", " head_16_shorted") if line == instance else line for line in lines]
    return dict(files, **{NETLIST: swapped[:top] + copy + swapped[top:]})


def shorted_cascode_all(files):
    expected = dict(files)
    for path in spice_files(files):
        for head in HEADS:
            expected[path] = edited(expected[path], head, joined)
    return expected


def changes(before, after):
    """Lines removed from before and added in after, each with its line number."""
    removed, added = [], []
    for tag, first, last, new_first, new_last in difflib.SequenceMatcher(None, before, after, autojunk=False).get_opcodes():
        if tag != "equal":
            removed += [(number + 1, before[number]) for number in range(first, last)]
            added += [(number + 1, after[number]) for number in range(new_first, new_last)]
    return removed, added


# Each patch against a clean build. The line counts, worked out by hand, fail a rule that changes
# nothing along with a patch that changes nothing. narrow_msb changes 16 units in csdac8_array's own
# file and in the DAC's netlist. shorted_cascode changes one instance line and adds the 21 lines of
# a subcircuit and a blank line. shorted_cascode_all changes the 18 + 10 + 6 + 4 + 3 devices of the
# five heads, in their own files and in the DAC's netlist.
EXPECTED = {
    "narrow_msb": (narrow_msb, 32, 32),
    "shorted_cascode": (shorted_cascode, 1, 23),
    "shorted_cascode_all": (shorted_cascode_all, 82, 82),
}


@pytest.mark.parametrize("name", DAC_FAULTS)
def test_patch_changes_the_build_where_it_says_and_nowhere_else(name, tmp_path, clean):
    rule, removed_count, added_count = EXPECTED[name]
    patched = build(tmp_path, name)
    expected = rule(clean)
    assert sorted(patched) == sorted(expected)
    removed_total = added_total = 0
    for path in sorted(expected):
        removed, added = changes(clean[path], patched[path])
        assert (removed, added) == changes(clean[path], expected[path]), path
        removed_total += len(removed)
        added_total += len(added)
    assert (removed_total, added_total) == (removed_count, added_count)
