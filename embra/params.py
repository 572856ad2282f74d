"""Reading and checking a parameter set."""

import math
import os
import tomllib
from dataclasses import dataclass

from embra import tech
from embra.geometry import GridError, nm


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class DeviceSize:
    kind: str
    w: int
    l: int
    fingers: int


@dataclass(frozen=True)
class Ring:
    width: int
    clearance: int


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    options: dict


@dataclass(frozen=True)
class Params:
    source: str
    kit: str
    unit: DeviceSize
    cascode: DeviceSize
    switch: DeviceSize
    ring: Ring
    cells: tuple
    sizing: "Sizing | None" = None
    block: "CellSpec | None" = None


@dataclass(frozen=True)
class Sizing:
    sigma_pct: float
    unit_ratio: float
    unit_current_ua: float
    source_v: float
    coefficients: str


TOP_KEYS = {"kit", "unit", "cascode", "switch", "guard_ring", "cell"}
OPTIONAL_KEYS = {"sizing", "block"}
BLOCK_KEYS = {"name", "kind", "array", "dummy_rings", "bias", "logic"}
BLOCK_KINDS = ("csdac8",)
SIZING_KEYS = {"sigma_pct", "unit_ratio", "unit_current_ua", "source_v", "coefficients"}
DEVICE_KEYS = {"w", "l", "fingers"}
RING_KEYS = {"width", "clearance"}
CELL_KEYS = {
    "guard_ring": {"name", "kind", "inner"},
    "unit_cell": {"name", "kind", "units", "rows", "sources", "fold"},
    "cc_array": {"name", "kind", "map", "counts"},
    "mirror": {"name", "kind", "reference", "copy", "rows", "pfet", "branch", "decoupling", "width"},
    "logic_row": {"name", "kind", "pitch"},
}
MIRROR_DEVICES = (("pfet", "pfet"), ("branch", "nfet"), ("decoupling", "nfet"))


def load(path):
    return parse(read_toml(path, "parameter file", ParameterError), path)


def read_toml(path, what, error):
    """A TOML file's tables, or one error naming the file."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such {what}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def parse(data, source="parameters"):
    def fail(message):
        raise ParameterError(f"{source}: {message}")

    unknown(data, TOP_KEYS | OPTIONAL_KEYS, "", fail)
    for key in TOP_KEYS:
        if key not in data:
            fail(f"missing key '{key}'")

    kit = data["kit"]
    if kit != tech.KIT:
        fail(f"kit '{kit}' is not on this machine; embra draws for {tech.KIT} only")

    unit = device_size(table_of(data, "unit", fail), "unit", "nfet", fail)
    cascode = device_size(table_of(data, "cascode", fail), "cascode", "nfet", fail)
    switch = device_size(table_of(data, "switch", fail), "switch", "nfet", fail)

    ring_table = table_of(data, "guard_ring", fail)
    unknown(ring_table, RING_KEYS, "guard_ring.", fail)
    ring = Ring(length(ring_table, "width", "guard_ring", fail), length(ring_table, "clearance", "guard_ring", fail))
    least_ring = tech.LICON + 2 * tech.DIFF_OVER_LICON_END
    if ring.width < least_ring:
        fail(f"guard_ring.width = {ring.width / 1000} um is under {least_ring / 1000} um, the least tap that holds a contact")
    if ring.width % 10:
        fail(f"guard_ring.width = {ring.width / 1000} um must be a multiple of 10 nm")
    if ring.clearance < tech.DIFF_SPACE + 30:
        fail(f"guard_ring.clearance = {ring.clearance / 1000} um is under {(tech.DIFF_SPACE + 30) / 1000} um")

    cells = data["cell"]
    if not isinstance(cells, list) or not cells:
        fail("'cell' must be a list of [[cell]] tables")
    specs = []
    for index, table in enumerate(cells):
        specs.append(cell_spec(table, index, fail))
    names = [spec.name for spec in specs]
    for name in names:
        if names.count(name) > 1:
            fail(f"cell name '{name}' is used twice")
    sizing = sizing_targets(table_of(data, "sizing", fail), fail) if "sizing" in data else None
    block = block_spec(table_of(data, "block", fail), specs, fail) if "block" in data else None
    result = Params(source, kit, unit, cascode, switch, ring, tuple(specs), sizing, block)
    tap_rows(result, fail)
    return result


def tap_rows(params, fail):
    """Rule LU.2 for the rows of every unit cell and head, which the block's switch row draws too."""
    # embra.cells imports this module, so the head is imported here.
    from embra.cells import head

    heads = [spec for spec in params.cells if spec.kind == "unit_cell"]
    if not heads:
        return
    problem = head.check_taps(params, any(spec.options["sources"] for spec in heads))
    if problem:
        fail(problem)


def block_spec(table, specs, fail):
    # embra.blocks imports this module through embra.cells, so the array is imported here.
    from embra.blocks import csdac8_array

    unknown(table, BLOCK_KEYS, "block.", fail)
    for key in sorted(BLOCK_KEYS):
        if key not in table:
            fail(f"block: missing key '{key}'")
    name = table["name"]
    if not isinstance(name, str) or not name.isidentifier():
        fail("block.name must be made of letters, digits and underscores")
    if name in [spec.name for spec in specs]:
        fail(f"block.name '{name}' is also the name of a cell")
    if table["kind"] not in BLOCK_KINDS:
        fail(f"block.kind '{table['kind']}' is not one of {', '.join(BLOCK_KINDS)}")

    shape = table["array"]
    wanted = [csdac8_array.ROWS, csdac8_array.COLUMNS]
    if shape != wanted:
        fail(f"block.array = {shape!r}; the computed map holds {wanted[0]} rows of {wanted[1]} units, so it must be {wanted}")
    options = {"array": tuple(shape), "dummy_rings": whole(table, "dummy_rings", "block", fail, least=1)}

    kinds = {spec.name: spec.kind for spec in specs}
    for key, kind in (("bias", "mirror"), ("logic", "logic_row")):
        cell = table[key]
        if kinds.get(cell) != kind:
            fail(f"block.{key} = {cell!r} is not the name of a {kind} cell of the set")
        options[key] = cell
    heads = {spec.options["units"] for spec in specs if spec.kind == "unit_cell" and not spec.options["sources"]}
    missing = [str(weight) for weight in (16, 8, 4, 2, 1) if weight not in heads]
    if missing:
        fail(f"block: no head (a unit_cell with sources = false) of {', '.join(missing)} units")
    return CellSpec(name, table["kind"], options)


def sizing_targets(table, fail):
    unknown(table, SIZING_KEYS, "sizing.", fail)
    for key in SIZING_KEYS:
        if key not in table:
            fail(f"sizing: missing key '{key}'")
    numbers = {}
    for key in sorted(SIZING_KEYS - {"coefficients"}):
        value = table[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            fail(f"sizing.{key} = {value!r} is not a positive number")
        numbers[key] = float(value)
    coefficients = table["coefficients"]
    if not isinstance(coefficients, str) or not coefficients:
        fail(f"sizing.coefficients = {coefficients!r} is not the path of a coefficient file")
    return Sizing(coefficients=coefficients, **numbers)


def cell_spec(table, index, fail):
    if not isinstance(table, dict):
        fail(f"cell {index + 1} is not a table")
    kind = table.get("kind")
    if kind not in CELL_KEYS:
        fail(f"cell {index + 1} has kind '{kind}'; the kinds are {', '.join(sorted(CELL_KEYS))}")
    name = table.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        fail(f"cell {index + 1} needs a name made of letters, digits and underscores")
    where = f"cell '{name}'"
    unknown(table, CELL_KEYS[kind], where + " key ", fail)
    options = {}
    if kind == "guard_ring":
        inner = table.get("inner")
        if not isinstance(inner, list) or len(inner) != 2:
            fail(f"{where}: inner must be [width, height] in um")
        options["inner"] = tuple(length({"v": value}, "v", where + ".inner", fail) for value in inner)
    elif kind == "unit_cell":
        options["sources"] = table.get("sources", True)
        if not isinstance(options["sources"], bool):
            fail(f"{where}.sources = {options['sources']!r} is not true or false")
        options["units"] = whole(table, "units", where, fail, least=1)
        if options["sources"]:
            options["rows"] = whole(table, "rows", where, fail, least=1)
            if options["units"] % options["rows"]:
                fail(f"{where}: {options['units']} units do not split into {options['rows']} equal rows")
        elif "rows" in table:
            fail(f"{where}: rows must be left out with sources = false, because a head draws no unit-source rows")
        else:
            options["rows"] = None
        options["fold"] = whole(table, "fold", where, fail, least=1) if "fold" in table else None
    elif kind == "mirror":
        options["reference"] = whole(table, "reference", where, fail, least=1)
        options["copy"] = whole(table, "copy", where, fail, least=1)
        options["rows"] = whole(table, "rows", where, fail, least=1)
        if options["reference"] % options["rows"]:
            fail(f"{where}: {options['reference']} reference units do not split into {options['rows']} equal rows")
        for key, device_kind in MIRROR_DEVICES:
            if key not in table:
                fail(f"{where}: missing key '{key}'")
            if not isinstance(table[key], dict):
                fail(f"{where}: {key} must be a table of w, l and fingers")
            options[key] = device_size(table[key], f"{name}.{key}", device_kind, fail)
        options["width"] = length(table, "width", name, fail) if "width" in table else None
    elif kind == "logic_row":
        # embra.cells imports this module, so the plan is imported here.
        from embra.cells import logic_row

        options["pitch"] = length(table, "pitch", name, fail)
        try:
            logic_row.check_pitch(options["pitch"])
        except logic_row.PlanError as error:
            fail(f"{where}: {error}")
    else:
        options["map"], options["counts"] = segment_map(table, where, fail)
    return CellSpec(name, kind, options)


def device_size(table, label, kind, fail):
    unknown(table, DEVICE_KEYS, label + ".", fail)
    w = length(table, "w", label, fail)
    l = length(table, "l", label, fail)
    fingers = whole(table, "fingers", label, fail, least=1)
    rules = tech.DEVICES[kind]
    if w < rules["min_w"]:
        fail(f"{label}.w = {w / 1000} um is under the kit's least width {rules['min_w'] / 1000} um for {rules['model']}")
    if l < rules["min_l"]:
        fail(f"{label}.l = {l / 1000} um is under the kit's least length {rules['min_l'] / 1000} um for {rules['model']}")
    if l > rules["max_l"]:
        fail(f"{label}.l = {l / 1000} um is over {rules['max_l'] / 1000} um, the longest that the kit's models of {rules['model']} cover")
    for name, value in (("w", w), ("l", l)):
        if value % 10:
            fail(f"{label}.{name} = {value / 1000} um must be a multiple of 10 nm, so that contacts centre on the grid")
    return DeviceSize(kind, w, l, fingers)


def segment_map(table, where, fail):
    grid = table.get("map")
    if not isinstance(grid, list) or not grid or not all(isinstance(row, list) and row for row in grid):
        fail(f"{where}: map must be a list of rows of segment numbers")
    columns = len(grid[0])
    for row in grid:
        if len(row) != columns:
            fail(f"{where}: every row of the map must have {columns} entries")
        for value in row:
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                fail(f"{where}: map entry {value!r} is not a segment number (0 is a spare)")
    counts_table = table.get("counts")
    if not isinstance(counts_table, dict) or not counts_table:
        fail(f"{where}: counts must give the unit count of every segment")
    counts = {}
    for key, value in counts_table.items():
        if not key.isdigit() or int(key) == 0:
            fail(f"{where}: counts key '{key}' is not a segment number above 0")
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            fail(f"{where}: counts.{key} = {value!r} is not a whole number of units")
        counts[int(key)] = value
    found = {}
    for row in grid:
        for value in row:
            if value:
                found[value] = found.get(value, 0) + 1
    for segment in sorted(set(found) | set(counts)):
        if found.get(segment, 0) != counts.get(segment, 0):
            fail(f"{where}: segment {segment} has {found.get(segment, 0)} units in the map but counts says {counts.get(segment, 0)}")
    return tuple(tuple(row) for row in grid), counts


def table_of(data, key, fail):
    table = data[key]
    if not isinstance(table, dict):
        fail(f"'{key}' must be a table")
    return table


def unknown(table, allowed, prefix, fail):
    for key in table:
        if key not in allowed:
            fail(f"unknown key '{prefix}{key}'")


def length(table, key, where, fail):
    if key not in table:
        fail(f"{where}: missing key '{key}'")
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        fail(f"{where}.{key} = {value!r} is not a positive length in um")
    try:
        return nm(value)
    except GridError as error:
        fail(f"{where}.{key}: {error}")


def whole(table, key, where, fail, least):
    if key not in table:
        fail(f"{where}: missing key '{key}'")
    value = table[key]
    if not isinstance(value, int) or isinstance(value, bool):
        fail(f"{where}.{key} = {value!r} is not a whole number")
    if value < least:
        fail(f"{where}.{key} = {value} is under {least}")
    return value
