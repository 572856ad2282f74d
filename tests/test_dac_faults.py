import ast
import functools
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter

import pytest

from embra.blocks import csdac8_array
from support import ROOT

FAULTS = ROOT / "tests" / "faults"
DAC_FAULTS = ("narrow_msb", "shorted_cascode", "shorted_cascode_all")
ARRAY = "csdac8_array"
ROW = "csdac8_switch_row"
BLOCK = "spice/embra_csdac8.spice"
RINGS = 1                     # rings of dummy units around the array's map in params/csdac8.toml

# The files each patch may change. narrow_msb's hunk in csdac8.py stays inside array_netlist, so that
# the patch does not hang on the block's assembly in the rest of that file.
TOUCHED = {
    "narrow_msb": {"embra/blocks/csdac8.py", "embra/cells/cc_array.py"},
    "shorted_cascode": {"embra/cells/head.py"},
    "shorted_cascode_all": {"embra/cells/head.py"},
}


def build(folder, patch=None):
    """The lines of every file that the DAC set's build writes without Magic, by path under the build folder.

    The build runs on a copy of the library, patched first if asked.
    """
    shutil.copytree(ROOT / "embra", folder / "embra")
    shutil.copytree(ROOT / "params", folder / "params")
    if patch:
        applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULTS / f"{patch}.patch")],
                                 cwd=folder, capture_output=True, text=True)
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


@functools.cache
def label_128():
    """Array label of the thermometer segment that turns on at code 128."""
    return csdac8_array.switching_order(csdac8_array.array_map())[7]


def drain_128():
    return "N" + label_128()


def places_128():
    """Column and row of each unit of that segment, counted from the lower left of the array with its dummy rings.

    The map's first row is the array's top row.
    """
    grid = csdac8_array.array_map()
    return sorted((column + RINGS, len(grid) - 1 - row + RINGS) for row, labels in enumerate(grid)
                  for column, label in enumerate(labels) if label == label_128())


# Reading the written files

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


def edited(lines, name, edit):
    """The lines with edit applied to each device line of one subcircuit."""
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


def nm(value):
    return round(float(value.removesuffix("um")) * 1000)


def painted(lines):
    """Each shape that a Magic script paints, as (layer, box in nm), with its count."""
    found = Counter()
    box = None
    for line in lines:
        words = line.split()
        if words[:1] == ["box"]:
            box = tuple(nm(value) for value in words[1:5])
        elif words[:1] == ["paint"]:
            found[(words[1], box)] += 1
    return found


def labels(lines):
    """Box in nm of each label that a Magic script places, by its text."""
    found = {}
    box = None
    for line in lines:
        words = line.split()
        if words[:1] == ["box"]:
            box = tuple(nm(value) for value in words[1:5])
        elif words[:1] == ["label"]:
            found[words[1]] = box
    return found


def header(name):
    text = (FAULTS / f"{name}.patch").read_text()
    return text[:text.index("\n--- a/")]


def hunks(name):
    """Each hunk of the patch as its file and its lines before the patch, context included."""
    found = []
    path = None
    for line in (FAULTS / f"{name}.patch").read_text().splitlines():
        if line.startswith("--- a/"):
            continue
        if line.startswith("+++ b/"):
            path = line.removeprefix("+++ b/")
        elif line.startswith("@@"):
            found.append((path, []))
        elif found and line[:1] in (" ", "-"):
            found[-1][1].append(line[1:])
    return found


# The patches as written

@pytest.mark.parametrize("name", DAC_FAULTS)
def test_patch_says_it_is_a_deliberate_test_bug_planted_by_the_dac(name):
    assert header(name).startswith("Deliberate test bug:")
    assert "signoff/csdac8.toml" in header(name)
    planted = tomllib.loads((ROOT / "signoff" / "csdac8.toml").read_text())["fault"]
    assert f"tests/faults/{name}.patch" in {fault["patch"] for fault in planted}


@pytest.mark.parametrize("name", DAC_FAULTS)
def test_patch_touches_only_its_files(name):
    assert {path for path, _ in hunks(name)} == TOUCHED[name]


def test_narrow_msb_changes_csdac8_py_inside_array_netlist_alone():
    source = (ROOT / "embra" / "blocks" / "csdac8.py").read_text()
    function = next(node for node in ast.parse(source).body if getattr(node, "name", None) == "array_netlist")
    body = source.splitlines()[function.lineno - 1:function.end_lineno]
    for path, before in hunks("narrow_msb"):
        if path == "embra/blocks/csdac8.py":
            assert any(body[start:start + len(before)] == before for start in range(len(body))), before


# The clean build, which the rules below edit

def test_clean_build_has_16_full_units_and_head_7_on_the_code_128_drain(clean):
    array = subckts(clean[f"spice/{ARRAY}.spice"])[ARRAY]
    assert [words[-2] for words in array if words[1] == drain_128()] == ["w=6.13"] * 16
    row = subckts(clean[f"spice/{ROW}.spice"])[ROW]
    assert [words[3] for words in row if words[1:3] == ["NC7", "VBC"]] == [drain_128()] * 16


# Netlists that the patches should give. Each rule edits its subcircuit wherever a netlist
# defines it, so that the block's netlist is held to the same edit as the cell's own file.

def narrow_msb(lines):
    # 10 % off 6.13 um is 5.517 um, 5.515 um on the 5 nm grid.
    narrowed = lambda line: line.replace(" w=6.13 ", " w=5.515 ") if line.split()[1] == drain_128() else line
    return edited(lines, ARRAY, narrowed)


def shorted(lines, segments):
    """The switch row with the drain NC of these segments' cascodes renamed to their source NS."""
    drains = {f"NC{segment}" for segment in segments}
    sources = {words[1]: words[3] for words in subckts(lines).get(ROW, []) if words[2] == "VBC" and words[1] in drains}
    return edited(lines, ROW, lambda line: " ".join(sources.get(word, word) for word in line.split()))


def shorted_cascode(lines):
    return shorted(lines, [7])


def shorted_cascode_all(lines):
    return shorted(lines, range(19))


# Each rule with the subcircuit it edits, the netlists that must define that subcircuit, and the
# lines it changes in each netlist that does, counted by hand so that a rule or a patch that changes
# nothing fails. narrow_msb narrows the 16 units of one segment. shorted_cascode changes the 2
# switches and 16 cascode fingers of one head. shorted_cascode_all changes every device of the 15
# thermometer heads and of the binary heads of 8, 4, 2 and 1 units.
EXPECTED = {
    "narrow_msb": (narrow_msb, ARRAY, {f"spice/{ARRAY}.spice", BLOCK}, 16),
    "shorted_cascode": (shorted_cascode, ROW, {f"spice/{ROW}.spice", BLOCK}, 2 + 16),
    "shorted_cascode_all": (shorted_cascode_all, ROW, {f"spice/{ROW}.spice", BLOCK},
                            15 * (2 + 16) + (2 + 8) + (2 + 4) + (2 + 2) + (2 + 1)),
}


def changed(before, after):
    return sum(old != new for old, new in zip(before, after)) + abs(len(before) - len(after))


@pytest.fixture(scope="module", params=DAC_FAULTS)
def patched(request, tmp_path_factory, clean):
    return request.param, clean, build(tmp_path_factory.mktemp(request.param), request.param)


def test_patch_changes_the_netlists_as_its_rule_says(patched):
    name, clean, files = patched
    rule, cell, required, count = EXPECTED[name]
    assert sorted(files) == sorted(clean)
    defining = {path for path in clean if path.startswith("spice/") and cell in subckts(clean[path])}
    assert defining >= required
    for path in sorted(clean):
        if path.startswith("spice/"):
            expected = rule(clean[path]) if path in defining else clean[path]
            assert files[path] == expected, path
    for path in sorted(defining):
        assert changed(clean[path], files[path]) == count, path


def test_patch_leaves_every_other_view_alone(patched):
    name, clean, files = patched
    cell = EXPECTED[name][1]
    for path in sorted(clean):
        if not path.startswith("spice/") and path != f"tcl/{cell}.tcl":
            assert files[path] == clean[path], path


def test_patch_draws_its_fault_in_the_layout(patched):
    name, clean, files = patched
    cell = EXPECTED[name][1]
    before, after = painted(clean[f"tcl/{cell}.tcl"]), painted(files[f"tcl/{cell}.tcl"])
    removed, added = before - after, after - before
    if name == "narrow_msb":
        check_narrowed(removed, added, before)
    else:
        check_strapped(removed, added, labels(clean[f"tcl/{ROW}.tcl"]), name)


def check_narrowed(removed, added, before):
    """The segment's 16 unit diffusions 0.615 um shorter from the same bottom, and every other change near them."""
    full = sorted(box for layer, box in removed.elements() if layer == "ndiff")
    narrow = sorted(box for layer, box in added.elements() if layer == "ndiff")
    assert len(full) == len(narrow) == 16
    assert [box[3] - box[1] for box in full] == [6130] * 16
    assert [box[:3] + (box[3] + 615,) for box in narrow] == full

    # Units and dummies lie on a lattice of columns and rows, which places each diffusion in the map.
    units = [box for layer, box in before.elements() if layer == "ndiff"]
    columns, rows = sorted({box[0] for box in units}), sorted({box[1] for box in units})
    grid = csdac8_array.array_map()
    assert (len(columns), len(rows)) == (len(grid[0]) + 2 * RINGS, len(grid) + 2 * RINGS)
    assert sorted((columns.index(box[0]), rows.index(box[1])) for box in full) == places_128()

    # A unit's metal 1 columns reach 0.3 um below its diffusion, its drain strap and stub 0.435 um right
    # of it, and its gate strip ends 0.44 um above a full unit's diffusion, so 0.5 um takes in every change.
    def near(box):
        return any(box[0] >= x0 - 500 and box[1] >= y0 - 500 and box[2] <= x1 + 500 and box[3] <= y1 + 500
                   for x0, y0, x1, y1 in full)
    assert [shape for shape in (removed + added).elements() if not near(shape[1])] == []


def check_strapped(removed, added, pins, name):
    """Each cascode drain strap of a shorted head runs on left to its head's NS lane, and nothing else changes."""
    assert {layer for layer, _ in (removed + added).elements()} == {"m2"}
    lanes = {box[0]: net for net, box in pins.items() if net.startswith("N")}
    old = {(y0, x1, y1): x0 for _, (x0, y0, x1, y1) in removed.elements()}
    new = {(y0, x1, y1): x0 for _, (x0, y0, x1, y1) in added.elements()}
    assert sorted(new) == sorted(old) and len(new) == sum(added.values())
    assert all(new[strap] < old[strap] for strap in new)
    reached = Counter(lanes.get(x0) for x0 in new.values())
    if name == "shorted_cascode":
        assert reached == {drain_128(): 16}
    else:
        assert reached == {f"NT{index}": 16 for index in range(1, 16)} | {"NB8": 8, "NB4": 4, "NB2": 2, "NB1": 1}
