"""Figures of the DAC's compliance bench, the 21 weight codes swept with both outputs at 0.4 V and at 1.2 V."""

import sys

import numpy as np

from embra.benches import runner
from embra.benches.runner import NotSteered
from embra.model import BINARY_BITS, CODES, IOUTN, IOUTP, THERMOMETER_SEGMENTS, weights_from_currents

FILES = ("compliance_0v4.txt", "compliance_1v2.txt")


def segment_name(index):
    if index < THERMOMETER_SEGMENTS:
        return f"thermometer segment {index + 1}"
    return f"binary segment {1 << BINARY_BITS[index - THERMOMETER_SEGMENTS]}"


def compliance_sweep(path):
    """The weight codes' sweep at one output voltage, whose reason for no figures names its file."""
    try:
        return runner.weight_sweep(path)
    except NotSteered as reason:
        raise NotSteered(f"{path}: {reason}") from None


def figures(low_path, high_path):
    """Shift of the full scale and of each segment as both outputs move from 0.4 V to 1.2 V, the worse output of each."""
    low = compliance_sweep(low_path)
    high = compliance_sweep(high_path)

    # IOUTP carries the full scale at code 255 and IOUTN at code 0.
    full_scale_shifts = []
    segment_shifts = []
    for index, (side, code) in enumerate(((IOUTP, CODES - 1), (IOUTN, 0))):
        low_full_scale, high_full_scale = (float(sweep.currents[sweep.codes == code, index][0]) for sweep in (low, high))
        full_scale_shifts.append(abs(high_full_scale - low_full_scale) / (low_full_scale / (CODES - 1)))

        low_weights = weights_from_currents(low.codes, low.currents[:, index], side).weights
        high_weights = weights_from_currents(high.codes, high.currents[:, index], side).weights
        dead = np.flatnonzero(low_weights <= 0)
        if len(dead):
            raise NotSteered(f"{segment_name(dead[0])} of {side.upper()} carries {1e6 * low_weights[dead[0]]:.4g} uA at 0.4 V, so its shift has no scale")
        segment_shifts.append(np.max(100 * np.abs(high_weights - low_weights) / low_weights))
    return {"fs_shift_lsb": float(max(full_scale_shifts)), "segment_shift_pct": float(max(segment_shifts))}


def main(argv=None):
    return runner.run("compliance", figures, FILES, argv, arguments=("LOW", "HIGH"))


if __name__ == "__main__":
    sys.exit(main())
