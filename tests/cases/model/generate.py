"""Writes the currents files of the model's tests from known segment weights and offsets.

    python3 tests/cases/model/generate.py

The files hold rows as ngspice wrdata writes them, the code and then the currents of IOUTP and
IOUTN in A. They cannot name this script in a comment line, because
embra.benches.runner.read_currents takes a first line of words for the column names, so README.md
beside them names it.
"""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
CODES = 256
THERMOMETER_SEGMENTS = 15
BINARY_BITS = (3, 2, 1, 0)
WEIGHT_CODES = (0, 1, 2, 4, 8) + tuple(range(16, 241, 16)) + (255,)
NAMES = ("v-sweep", "i(vioutp)", "i(vioutn)")

# Segment weights and offsets in LSB of 1 uA, written as -1 uA a LSB as the bench reads them.
KNOWN = np.array([16.0] * THERMOMETER_SEGMENTS + [float(1 << bit) for bit in BINARY_BITS]) + np.array([
    0.12, -0.08, 0.05, -0.21, 0.17, 0.02, -0.11, 0.09, -0.04, 0.15,
    -0.19, 0.07, 0.01, -0.06, 0.13, 0.03, -0.02, 0.011, -0.007,
])
OFFSETS = {"ioutp": 0.4, "ioutn": 0.25}
AMPERES = -1e-6

# IOUTP of the full sweep carries 0.02 LSB at code 100 that no weight explains, and code 170 is
# written 0.009 off, inside the 0.01 that a code may stray. IOUTP of the weight codes carries 0.03 LSB
# more at code 255 than the weights give, and code 48 is written just under its whole number.
FULL_SWEEP_EXTRA = {100: 0.02}
FULL_SWEEP_WRITTEN = {170: 170.009}
SHORT_FORM_EXTRA = {255: 0.03}
SHORT_FORM_WRITTEN = {48: 47.9999999}
LOST_CODE = 77
MISSING_CODE = 48


def current(code, side):
    """Current of one side in LSB, summed here rather than taken from embra.model, whose tests read these files."""
    states = [code >> 4 > segment for segment in range(THERMOMETER_SEGMENTS)]
    states += [(code >> bit) & 1 == 1 for bit in BINARY_BITS]
    steered = [weight for weight, on_ioutp in zip(KNOWN, states) if on_ioutp == (side == "ioutp")]
    return OFFSETS[side] + sum(steered)


def row(code, extra, written):
    values = [
        written.get(code, code),
        AMPERES * (current(code, "ioutp") + extra.get(code, 0.0)),
        AMPERES * current(code, "ioutn"),
    ]
    return "".join(f" {value:.8e} " for value in values) + "\n"


def header():
    return "".join(f" {name:<15}" for name in NAMES) + "\n"


def full_sweep(codes):
    return "".join(row(code, FULL_SWEEP_EXTRA, FULL_SWEEP_WRITTEN) for code in codes)


def short_form(codes):
    return header() + "".join(row(code, SHORT_FORM_EXTRA, SHORT_FORM_WRITTEN) for code in codes)


def files():
    """Text of each file by its path under this folder."""
    return {
        "full_sweep.txt": full_sweep(range(CODES)),
        "short_form.txt": short_form(WEIGHT_CODES),
        "bad/lost_code.txt": full_sweep(code for code in range(CODES) if code != LOST_CODE),
        "bad/missing_code.txt": short_form(code for code in WEIGHT_CODES if code != MISSING_CODE),
    }


def main():
    for name, text in files().items():
        (FOLDER / name).write_text(text)


if __name__ == "__main__":
    main()
