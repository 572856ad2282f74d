"""Figures of the DAC's dc bench, in its short form or its release form."""

import sys

from embra.benches import runner
from embra.model import CODES, IOUTN, IOUTP, WEIGHT_CODES, ModelError, model_error_lsb, worse_of_sides

FILES = ("dc.txt",)
NOMINAL_FULL_SCALE_UA = 255.0

# Codes that no weight uses: one below each major carry, and a few that mix the binary bits.
SPOT_CODES = tuple(16 * k - 1 for k in range(1, 16)) + (3, 5, 6, 9, 10, 12, 85, 170)
SHORT_FORM_CODES = tuple(sorted(WEIGHT_CODES + SPOT_CODES))
FORMS = ("short", "release")


def figures(path, form):
    """Linearity of both outputs, full scale, supply and model agreement.

    The short form takes INL and DNL of all 256 codes from the weight codes and checks the model at
    the spot codes. The release form takes every figure from all 256 codes.
    """
    if form not in FORMS:
        raise ModelError(f"form '{form}' is neither {' nor '.join(FORMS)}")
    codes = SHORT_FORM_CODES if form == "short" else tuple(range(CODES))
    sweep = runner.coded_sweep(path, codes, f"{form} form's {len(codes)} codes")

    by_code = {code: row for code, row in zip(sweep.codes.tolist(), sweep.currents)}
    ioutp_full_scale = by_code[CODES - 1][0]
    supply = by_code[CODES - 1][2]

    # IOUTN carries the full scale at code 0, as IOUTP does at code 255.
    full_scale_error = max(abs(1e6 * ioutp_full_scale - NOMINAL_FULL_SCALE_UA), abs(1e6 * by_code[0][1] - NOMINAL_FULL_SCALE_UA))
    found = {"fs_error_pct": 100 * full_scale_error / NOMINAL_FULL_SCALE_UA, "supply_ua": 1e6 * supply, "supply_excess_ua": 1e6 * (supply - ioutp_full_scale)}

    if form == "release":
        ioutp, ioutn = (sweep.column_by_code(index) for index in range(2))
        linearity = worse_of_sides(ioutp, ioutn)
        model_error = max(model_error_lsb(ioutp, IOUTP), model_error_lsb(ioutn, IOUTN))
    else:
        fits = runner.weight_fits(sweep)
        linearity = worse_of_sides(*(fit.currents() for fit in fits))
        model_error = max(spot_error_lsb(sweep, index, fit) for index, fit in enumerate(fits))
    return {"inl_lsb": float(linearity.inl_lsb), "dnl_lsb": float(linearity.dnl_lsb), **found, "model_error_lsb": float(model_error)}


def spot_error_lsb(sweep, index, fit):
    """Largest gap, in LSB of the measured end points, between the spot codes and the model of the weights."""
    measured = dict(zip(sweep.codes.tolist(), sweep.currents[:, index]))
    modelled = fit.currents()
    lsb = abs(measured[CODES - 1] - measured[0]) / (CODES - 1)
    return max(abs(measured[code] - modelled[code]) for code in SPOT_CODES) / lsb


USAGE = "usage: python3 -m embra.benches.dc [--form short|release] [FILE]"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    form = "short"
    if argv[:1] == ["--form"]:
        if len(argv) < 2:
            print(USAGE, file=sys.stderr)
            return 2
        form, argv = argv[1], argv[2:]
    return runner.run("dc", lambda path: figures(path, form), FILES, argv, usage_line=USAGE)


if __name__ == "__main__":
    sys.exit(main())
