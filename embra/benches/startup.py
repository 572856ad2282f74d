"""Figures of the DAC's start-up bench, full scale from the start of the supply ramp."""

import sys

import numpy as np

from embra.benches import runner
from embra.benches.runner import BAND_LSB, LEAST_FULL_SCALE_UA, NoFigures, NotSteered, last_exit, window
from embra.model import CODES, IOUTN, IOUTP, ModelError

FILES = ("startup.txt",)
STARTUP_COLUMNS = ("time", IOUTP, IOUTN)
STARTUP_END_US = 100.0
STARTUP_QUIET_US = 25.0
# ngspice may stop a rounding error short of the stop time.
END_TOLERANCE = 1e-6


def figures(path):
    """Time from the start of the supply ramp until IOUTP stays within half an LSB of its full scale."""
    waveforms = runner.read_waveforms(path, STARTUP_COLUMNS)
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


def main(argv=None):
    return runner.run("startup", figures, FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
