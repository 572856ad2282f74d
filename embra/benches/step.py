"""Figures of the DAC's step bench, the 127 to 128 step and the holds before it."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from embra.benches import runner
from embra.benches.runner import BAND_LSB, LEAST_FULL_SCALE_UA, NoFigures, NotSteered, last_exit, value_at, window
from embra.model import CODES, IOUTN, IOUTP, ModelError

FILES = ("step.txt",)
LEAST_RUN_AFTER_EDGE_NS = 100.0

STEP_COLUMNS = ("time", "clk", "d0", IOUTP, IOUTN)
# The code held while D changes, and the code that D changes to, at each of the bench's four D changes.
HOLDS = ((0, 255), (255, 0), (0, 127), (127, 128))


# Edges and areas

def crossings(times, values, threshold, rising):
    """Times at which the values cross the threshold upward (rising) or downward, interpolated between samples."""
    above = values > threshold
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - values[starts]) / (values[starts + 1] - values[starts])
    return times[starts] + fraction * (times[starts + 1] - times[starts])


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


# Schedule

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


# Figures

def figures(path):
    """Settling time and glitch area of the 127 to 128 step after the last rising CLK edge, the worse output of each."""
    waveforms = runner.read_waveforms(path, STEP_COLUMNS)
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


def main(argv=None):
    return runner.run("step", figures, FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
