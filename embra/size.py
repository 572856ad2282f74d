"""Sizing of the DAC's segment stack: the unit from the mismatch model, then the cascode and VBC.

The unit comes from `embra.sizing` for the parameter set's target sigma. Each cascode
candidate is then tried on a segment biased by the real mirror, at the three corners at
125 C where the specification's segment_compliance row binds, after the mirror's branch
device has been widened or narrowed to put the reference stack's sources at the target
voltage at tt. We take the shortest cascode whose worst hot shift is within 5 % of the
best candidate's, because past that knee a longer cascode buys no compliance.
"""

import dataclasses
import math
import os
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from embra import cells, model, netlist, params, sizing
from embra.geometry import nm
from embra.params import DeviceSize

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SHIFT_LIMIT_PCT = 0.098
SHIFT_SHARE = 0.75
KNEE = 1.05
HOT_CORNERS = {
    "ss_hot": sizing.Conditions("ss", 125.0, 1.62),
    "ss_hot_high": sizing.Conditions("ss", 125.0, 1.98),
    "ff_hot": sizing.Conditions("ff", 125.0, 1.98),
}
TYPICAL = sizing.Conditions("tt", 27.0, 1.8)
CASCODE_LENGTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
BRANCH_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
SOURCE_TOLERANCE = 0.01
UNITS = re.compile(r"^\.param units = \d+$", re.M)
PREDICTION_SAMPLES = 10000
PREDICTION_SEED = 1


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class StackRun:
    cascode: DeviceSize
    branch: DeviceSize
    source_v: float
    shifts: dict

    @property
    def worst_pct(self):
        return max(self.shifts.values())


@dataclass(frozen=True)
class Result:
    unit: sizing.UnitChoice
    stack: StackRun
    tried: tuple
    prediction: dict


def cell_of(parameter_set, kind):
    # A head (a unit cell without sources) is not a segment, so it is left out.
    found = [spec for spec in parameter_set.cells if spec.kind == kind and spec.options.get("sources", True)]
    if len(found) != 1:
        raise SizeError(f"{parameter_set.source}: the DAC's set needs exactly one {kind} cell, not {len(found)}")
    return found[0]


def with_sizes(parameter_set, unit=None, cascode=None, branch=None):
    changes = {}
    if unit is not None:
        changes["unit"] = unit
    if cascode is not None:
        changes["cascode"] = cascode
    if branch is not None:
        mirror = cell_of(parameter_set, "mirror")
        options = dict(mirror.options, branch=branch)
        changes["cells"] = tuple(dataclasses.replace(spec, options=options) if spec is mirror else spec for spec in parameter_set.cells)
    return dataclasses.replace(parameter_set, **changes)


def device(kind, w, l, fingers):
    return DeviceSize(kind, nm(round(w, 3)), nm(round(l, 3)), fingers)


def subcircuits(parameter_set):
    """The SPICE of the segment (the set's unit_cell) and of the mirror, as embra build writes them."""
    text = []
    for kind in ("unit_cell", "mirror"):
        spec = cell_of(parameter_set, kind)
        _, subckt, _, _ = cells.build(spec, parameter_set)
        if spec.name != kind:
            raise SizeError(f"the benches instantiate a cell named {kind}, but the set names it {spec.name}")
        text.append(netlist.spice(subckt))
    return "".join(text)


def bench_run(parameter_set, bench, conditions, expect, folder):
    """One of the project's own benches on the schematic of the set's cells."""
    units = cell_of(parameter_set, "unit_cell").options["units"]
    reference = cell_of(parameter_set, "mirror").options["reference"]
    if units != reference:
        raise SizeError(f"the segment holds {units} units but the reference stack {reference}; the benches need them equal")
    text, count = UNITS.subn(f".param units = {units}", (BENCHES / bench).read_text())
    if count != 1:
        raise SizeError(f"{bench} must set the unit count in one line '.param units = N'")
    deck = sizing.deck_header(conditions) + [subcircuits(parameter_set), text]
    return sizing.run_text("\n".join(deck) + "\n", expect, folder=folder)


def source_voltage(parameter_set, folder):
    return bench_run(parameter_set, "mirror_default.sp", TYPICAL, ["source_v"], folder)["source_v"]


def tune_branch(parameter_set, target, folder):
    """The branch width at the set's branch length that puts the sources at target at tt.

    The source voltage falls as the branch device widens, so we bracket the target on a
    doubling ladder of widths and then interpolate on log(width).
    """
    branch = cell_of(parameter_set, "mirror").options["branch"]
    length, fingers = branch.l / 1000, branch.fingers

    def measured(width):
        trial = with_sizes(parameter_set, branch=device("nfet", width, length, fingers))
        return source_voltage(trial, os.path.join(folder, f"branch_{width:g}"))

    with ThreadPoolExecutor(sizing.PARALLEL_RUNS) as pool:
        ladder = list(zip(BRANCH_WIDTHS, pool.map(measured, BRANCH_WIDTHS)))
    readings = ", ".join(f"{width:g} um gives {value:.3f} V" for width, value in ladder)

    # A reading that is no number, or a ladder that does not fall, would bracket the wrong widths.
    values = [value for _, value in ladder]
    if not all(sizing.finite(value) for value in values) or any(b >= a for a, b in zip(values, values[1:])):
        raise SizeError(f"the source voltage does not fall as the branch widens: {readings}")
    for (narrow, high), (wide, low) in zip(ladder, ladder[1:]):
        if high >= target >= low:
            break
    else:
        raise SizeError(f"no branch width from {BRANCH_WIDTHS[0]} to {BRANCH_WIDTHS[-1]} um puts the sources at {target} V: {readings}")

    # interpolation, then the width on the grid checked
    share = (high - target) / (high - low)
    width = sizing.grid_up(math.exp(math.log(narrow) + share * (math.log(wide) - math.log(narrow))))
    value = measured(width)
    if not sizing.finite(value) or abs(value - target) > SOURCE_TOLERANCE:
        raise SizeError(f"a branch of {width:g} um puts the sources at {value:.3f} V, not within {SOURCE_TOLERANCE} V of {target} V")
    return device("nfet", width, length, fingers), value


def hot_shifts(parameter_set, folder):
    def one(item):
        name, conditions = item
        values = bench_run(parameter_set, "unit_cell_default.sp", conditions, ["shift_pct"], os.path.join(folder, name))
        return name, values["shift_pct"]

    with ThreadPoolExecutor(sizing.PARALLEL_RUNS) as pool:
        return dict(pool.map(one, HOT_CORNERS.items()))


def cascode_candidates(unit):
    """Cascodes for a unit of weight as wide as the unit, shortest first."""
    return [device("nfet", unit.w / 1000, length, 1) for length in CASCODE_LENGTHS]


def size(parameter_set, folder, log=print):
    targets = parameter_set.sizing
    if targets is None:
        raise SizeError(f"{parameter_set.source} has no [sizing] table")

    # unit from the mismatch model
    unit = sizing.choose_unit(targets.coefficients, targets.sigma_pct / 100, targets.unit_current_ua * 1e-6,
                              targets.unit_ratio, conditions=sizing.NOMINAL)
    log(f"unit: w = {unit.w:g} um, l = {unit.l:g} um, predicted sigma(I)/I {100 * unit.sigma:.3f} % "
        f"(gm/I {unit.point.gm_over_i:.2f} /V at {targets.unit_current_ua:g} uA and tt)")
    unit_size = device("nfet", unit.w, unit.l, parameter_set.unit.fingers)
    prediction = model.predict_mismatch(unit.sigma, samples=PREDICTION_SAMPLES, seed=PREDICTION_SEED)
    summary = {name: model.summarise(values) for name, values in (("inl", prediction.inl_lsb), ("dnl", prediction.dnl_lsb))}
    for name, figures in summary.items():
        log(f"predicted worst |{name.upper()}| over {PREDICTION_SAMPLES} samples: mean {figures['mean']:.3f} LSB, "
            f"99.9th percentile {figures['percentile_99_9']:.3f} LSB, {100 * figures['over_limit']:.2f} % of samples over 0.5 LSB")

    # cascode and branch, checked hot
    tried = []
    for cascode in cascode_candidates(unit_size):
        trial = with_sizes(parameter_set, unit=unit_size, cascode=cascode)
        where = os.path.join(folder, f"cascode_{cascode.l / 1000:g}")
        branch, source_v = tune_branch(trial, targets.source_v, where)
        trial = with_sizes(trial, branch=branch)
        run = StackRun(cascode, branch, source_v, hot_shifts(trial, where))
        tried.append(run)
        log(f"cascode {cascode.w / 1000:g}/{cascode.l / 1000:g} um a unit of weight, branch {branch.w / 1000:g}/{branch.l / 1000:g} um, "
            f"sources {source_v:.3f} V at tt, shift " + ", ".join(f"{name} {value:.4f} %" for name, value in run.shifts.items()))
    return Result(unit, choose_stack(tried), tuple(tried), summary)


def choose_stack(tried):
    """The shortest cascode within 5 % of the least worst hot shift, which must leave room in the row."""
    best = min(run.worst_pct for run in tried)
    if best > SHIFT_SHARE * SHIFT_LIMIT_PCT:
        raise SizeError(f"the best cascode shifts by {best:.4f} % hot, over {SHIFT_SHARE * SHIFT_LIMIT_PCT:.4f} %, "
                        f"the share of the {SHIFT_LIMIT_PCT} % row that leaves room for the extracted wiring")
    return min((run for run in tried if run.worst_pct <= KNEE * best), key=lambda run: (run.cascode.l, run.cascode.w))


def write_sizes(path, result):
    """Rewrite the unit, cascode and branch sizes of a parameter file in place, keeping its comments."""
    text = Path(path).read_text()
    unit, cascode, branch = result.unit, result.stack.cascode, result.stack.branch
    text = set_in_table(text, "unit", {"w": unit.w, "l": unit.l})
    text = set_in_table(text, "cascode", {"w": cascode.w / 1000, "l": cascode.l / 1000})
    pattern = re.compile(r"^(branch = \{ w = )[0-9.]+(, l = )[0-9.]+(, fingers = \d+ \})$", re.M)
    if len(pattern.findall(text)) != 1:
        raise SizeError(f"{path}: expected one line 'branch = {{ w = ..., l = ..., fingers = ... }}'")
    text = pattern.sub(lambda match: f"{match[1]}{number(branch.w / 1000)}{match[2]}{number(branch.l / 1000)}{match[3]}", text)

    # the rewritten set must still be a legal one
    with tempfile.TemporaryDirectory(prefix="embra-size-") as folder:
        check = os.path.join(folder, "set.toml")
        Path(check).write_text(text)
        params.load(check)
    Path(path).write_text(text)


def set_in_table(text, table, values):
    lines = text.splitlines(keepends=True)
    inside = False
    done = set()
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("["):
            inside = stripped == f"[{table}]"
            continue
        key = stripped.split("=")[0].strip()
        if inside and key in values and key not in done:
            lines[index] = f"{key} = {number(values[key])}\n"
            done.add(key)
    missing = set(values) - done
    if missing:
        raise SizeError(f"table [{table}] has no line for {', '.join(sorted(missing))}")
    return "".join(lines)


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value != int(value) else f"{value:.1f}"


def command(path, keep=None, write=True, log=print):
    parameter_set = params.load(path)
    if keep:
        os.makedirs(keep, exist_ok=True)
        folder = keep
        result = size(parameter_set, folder, log)
    else:
        folder = tempfile.mkdtemp(prefix="embra-size-")
        try:
            result = size(parameter_set, folder, log)
        finally:
            shutil.rmtree(folder, ignore_errors=True)
    cascode = result.stack.cascode
    for weight in (1, 2, 4, 8, 16):
        log(f"cascode of a weight-{weight} segment: {weight * cascode.fingers} fingers of {cascode.w / 1000:g}/{cascode.l / 1000:g} um")
    if write:
        write_sizes(path, result)
        log(f"wrote the unit, cascode and branch sizes into {path}")
    return result
