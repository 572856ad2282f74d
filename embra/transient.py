"""Figures of the DAC's transient benches, step and startup, from the waveforms they write."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from embra.model import CODES, IOUTN, IOUTP, LEAST_FULL_SCALE_UA, ModelError, NotSteered, bench_files, number_or_none

BAND_LSB = 0.5
LEAST_RUN_AFTER_EDGE_NS = 200.0

STEP_COLUMNS = ("time", "clk", "d0", IOUTP, IOUTN)
# The code held while D changes, and the code that D changes to, at each of the bench's four D changes.
HOLDS = ((0, 255), (255, 0), (0, 127), (127, 128))

STARTUP_COLUMNS = ("time", IOUTP, IOUTN)
STARTUP_END_US = 100.0
STARTUP_QUIET_US = 25.0
# ngspice may stop a rounding error short of the stop time.
END_TOLERANCE = 1e-6


class NoFigures(Exception):
    """The waveforms show that a figure cannot be trusted, so none is printed."""


# Written waveforms

@dataclass(frozen=True)
class Waveforms:
    path: str
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]


def read_waveforms(path, names):
    """Rows written by ngspice wrdata with wr_singlescale and wr_vecnames: the time, then one column a vector."""
    path = str(path)
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such waveform file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    header = None
    rows = []
    blank = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            blank = blank or number
            continue
        where = f"{path}, line {number}"
        if blank:
            raise ModelError(f"{path}, line {blank}: a blank line between rows")

        if header is None:
            if tuple(words) != tuple(names):
                found = " ".join(words) if all(number_or_none(word) is None for word in words) else "no header"
                raise ModelError(f"{where}: columns '{found}', where the bench writes '{' '.join(names)}'")
            header = number
            continue

        if len(words) != len(names):
            raise ModelError(f"{where}: {len(words)} columns where the header has {len(names)}")
        values = [number_or_none(word) for word in words]
        for word, value in zip(words, values):
            if value is None:
                raise ModelError(f"{where}: '{word}' is not a number")
            if not math.isfinite(value):
                raise ModelError(f"{where}: '{word}' is not a finite number")
        if rows and values[0] <= rows[-1][0]:
            raise ModelError(f"{where}: time {words[0]} s does not follow {rows[-1][0]:.8e} s on the row before")
        rows.append(values)

    if header is None:
        raise ModelError(f"{path}: empty, no header and no rows of waveforms")
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} rows of waveforms, where a time column needs at least 2")

    table = np.array(rows)
    return Waveforms(path, {name: table[:, index] for index, name in enumerate(names)})


# Edges and bands

def crossings(times, values, threshold, rising):
    """Times at which the values cross the threshold upward (rising) or downward, interpolated between samples."""
    above = values > threshold
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - values[starts]) / (values[starts + 1] - values[starts])
    return times[starts] + fraction * (times[starts + 1] - times[starts])


def value_at(times, values, moment):
    return float(np.interp(moment, times, values))


def window(times, values, start, end=None):
    """Samples from start on, before end if given, with the interpolated value at start put first."""
    inside = times > start if end is None else (times > start) & (times < end)
    return np.concatenate([[start], times[inside]]), np.concatenate([[value_at(times, values, start)], values[inside]])


def last_exit(times, values, final, band):
    """The last moment the values lie outside final +- band, interpolated between samples; times[0] if never."""
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return float(times[-1])

    # The error is outside on one side at the last outside sample, and the band edge on that side is crossed next.
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def area_outside(times, values, final, band):
    """Integral of max(0, |I - final| - band) dt over the samples, exact for straight lines between them."""
    error = values - final
    total = 0.0
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        e0, e1 = error[index], error[index + 1]

        # Split the segment where the error crosses -band, 0 and +band, so that the integrand is straight on each piece.
        cuts = [t0, t1]
        if e1 != e0:
            for level in (-band, 0.0, band):
                fraction = (level - e0) / (e1 - e0)
                if 0.0 < fraction < 1.0:
                    cuts.append(t0 + fraction * (t1 - t0))
        cuts.sort()
        for start, end in zip(cuts[:-1], cuts[1:]):
            low = max(0.0, abs(e0 + (e1 - e0) * (start - t0) / (t1 - t0)) - band)
            high = max(0.0, abs(e0 + (e1 - e0) * (end - t0) / (t1 - t0)) - band)
            total += 0.5 * (low + high) * (end - start)
    return total


# Step bench

@dataclass(frozen=True)
class Schedule:
    changes: tuple
    rises: tuple


def schedule(waveforms):
    """The four D changes, each while CLK is low, and the rising CLK edge after each."""
    path = waveforms.path
    times = waveforms.time
    threshold = float(np.max(waveforms["clk"])) / 2
    if threshold <= 0:
        raise ModelError(f"{path}: CLK never rises above 0 V, so it has no edges")

    changes = np.sort(np.concatenate([
        crossings(times, waveforms["d0"], threshold, rising=True),
        crossings(times, waveforms["d0"], threshold, rising=False),
    ]))
    rises = crossings(times, waveforms["clk"], threshold, rising=True)
    if len(changes) != len(HOLDS):
        raise ModelError(f"{path}: D[0] changes {len(changes)} times, where the bench changes it {len(HOLDS)} times")

    following = []
    for index, change in enumerate(changes):
        if value_at(times, waveforms["clk"], change) >= threshold:
            raise ModelError(f"{path}: D change {index + 1} at {1e9 * change:.4g} ns comes while CLK is high")
        later = rises[rises > change]
        ends = changes[index + 1] if index + 1 < len(changes) else math.inf
        if len(later) == 0 or later[0] >= ends:
            raise ModelError(f"{path}: no rising CLK edge after D change {index + 1} at {1e9 * change:.4g} ns and before the next")
        following.append(float(later[0]))
    return Schedule(tuple(float(change) for change in changes), tuple(following))


def step_figures(path):
    """Settling time and glitch area of the 127 to 128 step after the last rising CLK edge, the worse output of each."""
    waveforms = read_waveforms(path, STEP_COLUMNS)
    times = waveforms.time
    edges = schedule(waveforms)
    edge = edges.rises[-1]
    run_ns = 1e9 * (times[-1] - edge)
    if run_ns < LEAST_RUN_AFTER_EDGE_NS:
        raise ModelError(f"{path}: the file ends {run_ns:.4g} ns after the last rising CLK edge, where the bench runs {LEAST_RUN_AFTER_EDGE_NS:g} ns past it")

    # Full scale from IOUTP while the second change holds 255 and the first holds 0.
    full_scale = value_at(times, waveforms[IOUTP], edges.changes[1]) - value_at(times, waveforms[IOUTP], edges.changes[0])
    if 1e6 * full_scale < LEAST_FULL_SCALE_UA:
        raise NotSteered(f"IOUTP moves {1e6 * full_scale:.4g} uA from code 0 to code 255, under {LEAST_FULL_SCALE_UA:g} uA, so the code never reached the switches")
    lsb = full_scale / (CODES - 1)

    check_holds(waveforms, edges, lsb)

    settle = []
    glitch = []
    for side, sense, way in ((IOUTP, 1.0, "up"), (IOUTN, -1.0, "down")):
        values = waveforms[side]
        final = float(values[-1])
        moved = sense * (final - value_at(times, values, edge)) / lsb
        if moved < BAND_LSB:
            raise NoFigures(f"{side.upper()} moves {moved:.3g} LSB {way} after the last rising CLK edge, under {BAND_LSB:g} LSB, so code 128 never loaded")
        after_times, after_values = window(times, values, edge)
        settle.append(last_exit(after_times, after_values, final, BAND_LSB * lsb) - edge)
        glitch.append(area_outside(after_times, after_values, final, BAND_LSB * lsb) / lsb)
    return {"settle_ns": 1e9 * max(settle), "glitch_lsb_ns": 1e9 * max(glitch)}


def check_holds(waveforms, edges, lsb):
    """Raise NoFigures if either output moves more than half an LSB while CLK is low and D changes."""
    times = waveforms.time
    failures = []
    for index, (change, rise) in enumerate(zip(edges.changes, edges.rises)):
        moves = []
        for side in (IOUTP, IOUTN):
            _, values = window(times, waveforms[side], change, rise)
            moved = float(np.max(np.abs(values - values[0]))) / lsb
            if moved > BAND_LSB:
                moves.append(f"{side.upper()} moves {moved:.3g} LSB")
        if moves:
            held, target = HOLDS[index]
            failures.append(f"hold {index + 1} (code {held} held while D goes to {target}): {' and '.join(moves)}")
    if failures:
        raise NoFigures("; ".join(failures) + f", over {BAND_LSB:g} LSB before the next rising CLK edge")


# Start-up bench

def startup_figures(path):
    """Time from the start of the supply ramp until IOUTP stays within half an LSB of its full scale."""
    waveforms = read_waveforms(path, STARTUP_COLUMNS)
    times = waveforms.time
    values = waveforms[IOUTP]
    end_us = 1e6 * times[-1]
    if end_us < STARTUP_END_US * (1 - END_TOLERANCE):
        raise ModelError(f"{path}: the file ends at {end_us:.6g} us, where the bench runs to {STARTUP_END_US:g} us")

    final = float(values[-1])
    if 1e6 * final < LEAST_FULL_SCALE_UA:
        raise NotSteered(f"the final IOUTP is {1e6 * final:.4g} uA, under {LEAST_FULL_SCALE_UA:g} uA, so the code never reached the switches")
    lsb = final / (CODES - 1)

    # A full scale still moving near the end makes the last sample no final value.
    quiet = times >= times[-1] - 1e-6 * STARTUP_QUIET_US
    moved = np.abs(values[quiet] - final) / lsb
    if np.max(moved) > BAND_LSB:
        moment = 1e6 * times[quiet][np.argmax(moved)]
        raise NoFigures(f"IOUTP never settles: it lies {np.max(moved):.3g} LSB from its final value at {moment:.4g} us, within the last {STARTUP_QUIET_US:g} us")
    ramp_times, ramp_values = window(times, values, 0.0)
    return {"fs_time_us": 1e6 * last_exit(ramp_times, ramp_values, final, BAND_LSB * lsb)}


BENCHES = {"step": (step_figures, "step.txt"), "startup": (startup_figures, "startup.txt")}


def main(argv=None):
    """python3 -m embra.transient step|startup [FILE], as a bench's post script; FILE defaults to the bench's file in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m embra.transient {'|'.join(BENCHES)} [FILE]", file=sys.stderr)
        return 2
    figures_of, written = BENCHES[argv[0]]
    try:
        found = figures_of(*bench_files(argv[0], argv[1:], (written,)))
    except (NotSteered, NoFigures) as reason:
        print(f"embra.transient: no figures: {reason}", file=sys.stderr)
        return 0
    except ModelError as error:
        print(f"embra.transient: error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
