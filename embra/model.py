"""Behavioural model of embra_csdac8 from its 19 segment weights."""

import math
import os
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

CODES = 256
THERMOMETER_SEGMENTS = 15
BINARY_BITS = (3, 2, 1, 0)
SEGMENTS = THERMOMETER_SEGMENTS + len(BINARY_BITS)
IOUTP = "ioutp"
IOUTN = "ioutn"
SIDES = (IOUTP, IOUTN)
SHORT_FORM_CODES = (0, 1, 2, 4, 8) + tuple(range(16, 241, 16)) + (255,)
CODE_TOLERANCE = 0.01
LIMIT_LSB = 0.5

POINTS = 4096
# 53 is the prime nearest to the converter's 63 kHz input at 5 MHz (51.6 cycles in 4096 points), and puts the tone at 64.7 kHz.
CYCLES = 53


class ModelError(Exception):
    pass


def ideal_weights():
    return np.array([16.0] * THERMOMETER_SEGMENTS + [float(1 << bit) for bit in BINARY_BITS])


def segment_states():
    """1 where a segment steers to IOUTP, one row per code and one column per segment."""
    codes = np.arange(CODES)[:, None]
    thermometer = (codes >> 4) > np.arange(THERMOMETER_SEGMENTS)[None, :]
    binary = (codes >> np.array(BINARY_BITS)[None, :]) & 1
    return np.hstack([thermometer, binary]).astype(float)


STATES = segment_states()


def currents(weights, offset=0.0, side=IOUTP):
    """Current of each code from segment weights and the side's current at no segment."""
    weights = segment_vector(weights)
    states = STATES if check_side(side) == IOUTP else 1.0 - STATES
    offset = np.asarray(offset, dtype=float)
    if not np.all(np.isfinite(offset)):
        raise ModelError("the offset is nan or inf")
    return offset[..., None] + weights @ states.T


def segment_vector(weights):
    return finite_rows(weights, SEGMENTS, "segment weights", f"{SEGMENTS} segments")


def finite_rows(values, length, what, holds):
    """An array whose last axis holds length finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 0 or values.shape[-1] != length:
        raise ModelError(f"{what} have shape {values.shape}; the last axis must hold {holds}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} hold nan or inf")
    return values


def check_side(side):
    if side not in SIDES:
        raise ModelError(f"side '{side}' is neither {IOUTP} nor {IOUTN}")
    return side


# Linearity

def code_vector(currents):
    return finite_rows(currents, CODES, "currents", f"all {CODES} codes")


def end_point_lsb(currents):
    currents = code_vector(currents)
    lsb = (currents[..., -1] - currents[..., 0]) / (CODES - 1)
    if np.any(lsb == 0):
        raise ModelError("I(255) equals I(0), so the end-point line has no slope")
    return lsb


def inl_lsb(currents):
    currents = code_vector(currents)
    lsb = end_point_lsb(currents)[..., None]
    return (currents - currents[..., :1]) / lsb - np.arange(CODES)


def dnl_lsb(currents):
    """DNL of each code, indexed by code."""
    currents = code_vector(currents)
    lsb = end_point_lsb(currents)[..., None]
    steps = np.diff(currents, axis=-1) / lsb - 1.0

    # Code 0 has no step below it. Its entry is held at zero so that the array stays indexed by code.
    return np.concatenate([np.zeros(steps.shape[:-1] + (1,)), steps], axis=-1)


def worst(values, axis=None):
    """Greatest magnitude among the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise ModelError("values hold nan or inf, so no worst can be picked")
    return np.max(np.abs(values), axis=axis)


class Worst(NamedTuple):
    inl_lsb: float
    dnl_lsb: float


def worse_of_sides(ioutp, ioutn):
    """Worst |INL| and |DNL| of IOUTP against code and of IOUTN against 255 - code."""
    positive = code_vector(ioutp)
    negative = code_vector(ioutn)[..., ::-1]
    inl = np.maximum(worst(inl_lsb(positive), axis=-1), worst(inl_lsb(negative), axis=-1))
    dnl = np.maximum(worst(dnl_lsb(positive), axis=-1), worst(dnl_lsb(negative), axis=-1))
    return Worst(inl, dnl)


# Weights from code differences

@dataclass(frozen=True)
class SegmentWeights:
    side: str
    weights: np.ndarray
    offset: float
    full_scale_check_lsb: float

    def currents(self):
        return currents(self.weights, self.offset, self.side)


def weights_from_currents(codes, values, side=IOUTP):
    """Segment weights of one side from the currents of the short-form codes."""
    check_side(side)
    by_code = currents_by_code(codes, values)
    missing = [code for code in SHORT_FORM_CODES if code not in by_code]
    if missing:
        raise ModelError(f"no current for code {', '.join(map(str, missing))}, which the segment weights need")

    # IOUTN loses each segment that IOUTP gains, so its differences run the other way.
    sign = 1.0 if side == IOUTP else -1.0
    thermometer = [sign * (by_code[16 * (segment + 1)] - by_code[16 * segment]) for segment in range(THERMOMETER_SEGMENTS)]
    binary = [sign * (by_code[1 << bit] - by_code[0]) for bit in BINARY_BITS]
    weights = np.array(thermometer + binary)
    offset = by_code[0] if side == IOUTP else by_code[0] - weights.sum()

    # Code 255 checks the weights and is not one of them.
    span = abs(by_code[CODES - 1] - by_code[0]) / (CODES - 1)
    if span == 0:
        raise ModelError("I(255) equals I(0), so there is no LSB to check the weights against")
    predicted = currents(weights, offset, side)[CODES - 1]
    check = (by_code[CODES - 1] - predicted) / span
    return SegmentWeights(side, weights, float(offset), float(check))


def currents_by_code(codes, values):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise ModelError(f"{codes.shape} codes against {values.shape} currents; both must be one row of equal length")
    if not np.all(np.isfinite(values)):
        raise ModelError("currents hold nan or inf")

    by_code = {}
    for code, value in zip(codes, values):
        whole = whole_code(code)
        if whole is None:
            raise ModelError(f"code {code} is not a whole number from 0 to {CODES - 1}")
        if whole in by_code:
            raise ModelError(f"code {whole} appears twice")
        by_code[whole] = float(value)
    return by_code


def whole_code(code):
    if not math.isfinite(code):
        return None
    whole = round(code)
    if abs(code - whole) > CODE_TOLERANCE or not 0 <= whole < CODES:
        return None
    return int(whole)


def model_error_lsb(sweep, side=IOUTP):
    """Largest gap, in LSB, between a 256-code sweep and the model of the weights taken from it."""
    measured = code_vector(sweep)
    if measured.ndim != 1:
        raise ModelError(f"a sweep has shape {measured.shape}; one row of {CODES} codes is needed")
    fit = weights_from_currents(np.arange(CODES), measured, side)
    lsb = abs(end_point_lsb(measured))
    return float(np.max(np.abs(measured - fit.currents())) / lsb)


# Written currents

@dataclass(frozen=True)
class Sweep:
    path: str
    names: tuple
    codes: np.ndarray
    currents: np.ndarray
    last_line: int

    @property
    def columns(self):
        return self.currents.shape[1]

    def has_every_code(self):
        return len(self.codes) == CODES

    def require(self, needed):
        present = set(self.codes.tolist())
        missing = [code for code in needed if code not in present]
        if missing:
            listed = ", ".join(map(str, missing[:10])) + (f" and {len(missing) - 10} more" if len(missing) > 10 else "")
            raise ModelError(f"{self.path}, line {self.last_line}: the rows end without code {listed}, which the model needs")

    def column_by_code(self, index):
        """One current column as a 256-code vector."""
        self.require(range(CODES))
        return self.currents[:, index].copy()


def read_currents(path):
    """Rows written by ngspice wrdata: the code, then one or more currents."""
    path = str(path)
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such currents file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    names = ()
    width = None
    width_line = None
    rows = []
    first_line = {}
    blank = None
    last_line = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            blank = blank or number
            continue
        where = f"{path}, line {number}"
        if blank:
            raise ModelError(f"{path}, line {blank}: a blank line between rows")

        values = [number_or_none(word) for word in words]
        if not rows and not names and all(value is None for value in values):
            names = tuple(words)
            width, width_line = len(words), number
            continue
        for word, value in zip(words, values):
            if value is None:
                raise ModelError(f"{where}: '{word}' is not a number")
            if not math.isfinite(value):
                raise ModelError(f"{where}: '{word}' is not a finite number")
        if width is None:
            width, width_line = len(values), number
        if len(values) != width:
            raise ModelError(f"{where}: {len(values)} columns where line {width_line} has {width}")
        if width < 2:
            raise ModelError(f"{where}: a code and at least one current are needed on each row")

        code = whole_code(values[0])
        if code is None:
            raise ModelError(f"{where}: code {words[0]} is not within {CODE_TOLERANCE} of a whole number from 0 to {CODES - 1}")
        if code in first_line:
            raise ModelError(f"{where}: code {code} again, first written on line {first_line[code]}")
        first_line[code] = number
        rows.append([code] + values[1:])
        last_line = number

    if not rows and names:
        raise ModelError(f"{path}, line {len(lines)}: a header of names and no rows of currents")
    if not rows:
        raise ModelError(f"{path}: empty, no rows of currents")

    table = np.array(sorted(rows))
    return Sweep(path, names, table[:, 0].astype(int), table[:, 1:], last_line)


def number_or_none(word):
    try:
        return float(word)
    except ValueError:
        return None


# Coherent sine

def sine_codes(points=POINTS, cycles=CYCLES):
    """Full-scale sine through an ideal 8-bit quantiser."""
    check_coherent(points, cycles)
    phase = 2.0 * np.pi * cycles * np.arange(points) / points
    middle = (CODES - 1) / 2.0
    return np.clip(np.floor(middle + middle * np.sin(phase) + 0.5), 0, CODES - 1).astype(int)


def check_coherent(points, cycles):
    if points < 8 or not 0 < cycles < points // 2:
        raise ModelError(f"{cycles} cycles in {points} points: the tone must lie between DC and half the sample rate")
    if math.gcd(cycles, points) != 1:
        raise ModelError(f"{cycles} cycles share a factor with {points} points, so the samples repeat within the record")


def spectrum_figures(samples, cycles=CYCLES):
    """SFDR, SNDR and ENOB of a coherently sampled tone, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ModelError("the samples must be one finite row")
    points = len(samples)
    check_coherent(points, cycles)

    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(points + 1) // 2] *= 2.0
    carrier = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if carrier <= 0:
        raise ModelError(f"no power in the carrier bin {cycles}")
    if others.max() <= 0:
        raise ModelError("no power outside the carrier, so SFDR and SNDR are unbounded")

    sndr = 10.0 * math.log10(carrier / others.sum())
    return {
        "sfdr_db": 10.0 * math.log10(carrier / others.max()),
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
    }


def sine_figures(weights, offset=0.0, side=IOUTP, points=POINTS, cycles=CYCLES):
    samples = currents(weights, offset, side)[sine_codes(points, cycles)]
    return spectrum_figures(samples, cycles)


# Mismatch

def draw_weights(unit_sigma, samples, generator):
    """Segment weights in LSB, each its nominal current plus an error E_K as in the thesis, section III.4.5.2.

    E_K is the sum of the segment's unit errors, each drawn with sigma unit_sigma relative to its 1 LSB unit.
    """
    if not math.isfinite(unit_sigma) or unit_sigma < 0:
        raise ModelError(f"unit sigma {unit_sigma} is not a finite number of at least 0")
    if samples < 1:
        raise ModelError(f"{samples} samples; at least 1 is needed")
    units = ideal_weights()

    # The n unit errors of a segment add up to one normal error of sigma sqrt(n) units.
    errors = generator.standard_normal((samples, SEGMENTS)) * unit_sigma * np.sqrt(units)
    return units + errors


@dataclass(frozen=True)
class MismatchPrediction:
    unit_sigma: float
    seed: int
    weights: np.ndarray
    inl_lsb: np.ndarray
    dnl_lsb: np.ndarray

    def summary(self, limit=LIMIT_LSB):
        return {"inl_lsb": summarise(self.inl_lsb, limit), "dnl_lsb": summarise(self.dnl_lsb, limit)}


def predict_mismatch(unit_sigma, samples=10000, seed=1):
    """Worst |INL| and |DNL| of the worse side in each of many mismatch samples."""
    weights = draw_weights(unit_sigma, samples, np.random.default_rng(seed))
    figures = worse_of_sides(currents(weights, 0.0, IOUTP), currents(weights, 0.0, IOUTN))
    return MismatchPrediction(unit_sigma, seed, weights, figures.inl_lsb, figures.dnl_lsb)


def summarise(values, limit=LIMIT_LSB):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a summary needs at least two finite values in one row")
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "percentile_99_9": float(np.percentile(values, 99.9)),
        "over_limit": float(np.mean(values > limit)),
    }


# Figures of a bench

def figures(path):
    """Figures of a bench's written currents: IOUTP in the first current column, IOUTN in the second if present."""
    sweep = read_currents(path)
    if sweep.columns > len(SIDES):
        raise ModelError(f"{path}: {sweep.columns} current columns, where IOUTP and at most IOUTN are read")
    sweep.require(SHORT_FORM_CODES)
    full = sweep.has_every_code()

    # A sweep of more codes than the short form is taken for a full sweep, so that a lost code fails.
    if len(sweep.codes) > len(SHORT_FORM_CODES):
        sweep.require(range(CODES))

    fits = []
    measured = []
    for index, side in enumerate(SIDES[:sweep.columns]):
        fit = weights_from_currents(sweep.codes, sweep.currents[:, index], side)
        fits.append(fit)
        measured.append(sweep.column_by_code(index) if full else fit.currents())

    if len(measured) == 2:
        linearity = worse_of_sides(*measured)
    else:
        linearity = Worst(worst(inl_lsb(measured[0])), worst(dnl_lsb(measured[0])))
    result = {
        "inl_lsb": float(linearity.inl_lsb),
        "dnl_lsb": float(linearity.dnl_lsb),
        "full_scale_check_lsb": float(worst([fit.full_scale_check_lsb for fit in fits])),
    }
    if full:
        result["model_error_lsb"] = max(model_error_lsb(sweep.column_by_code(index), fit.side) for index, fit in enumerate(fits))

    spectra = [sine_figures(fit.weights, fit.offset, fit.side) for fit in fits]
    result["sfdr_db"] = min(spectrum["sfdr_db"] for spectrum in spectra)
    result["sndr_db"] = min(spectrum["sndr_db"] for spectrum in spectra)
    result["enob"] = min(spectrum["enob"] for spectrum in spectra)
    return result


# Figures of the DAC's dc and mc benches

BENCH_COLUMNS = ("code", IOUTP, IOUTN, "supply")
NOMINAL_FULL_SCALE_UA = 255.0
LEAST_FULL_SCALE_UA = 200.0
STEERING_TOLERANCE = 0.01


class NotSteered(Exception):
    """The currents show that the code did not steer the whole array, so no figure stands."""


def bench_sweep(path):
    sweep = read_currents(path)
    if sweep.names != BENCH_COLUMNS:
        found = " ".join(sweep.names) if sweep.names else "no header"
        raise ModelError(f"{path}: columns '{found}', where the bench writes '{' '.join(BENCH_COLUMNS)}'")
    return sweep


def check_steering(sweep):
    """Raise NotSteered unless I(255) reaches 200 uA and IOUTP + IOUTN holds its full scale at every code.

    Both callers have already required code 255.
    """
    by_code = {code: row for code, row in zip(sweep.codes.tolist(), 1e6 * sweep.currents)}
    full_scale = by_code[CODES - 1][0]
    if full_scale < LEAST_FULL_SCALE_UA:
        raise NotSteered(f"I(255) is {full_scale:.4g} uA, under {LEAST_FULL_SCALE_UA:g} uA, so the code never reached the switches")
    total = by_code[CODES - 1][0] + by_code[CODES - 1][1]
    for code, row in by_code.items():
        stray = abs(row[0] + row[1] - total) / total
        if stray > STEERING_TOLERANCE:
            raise NotSteered(f"IOUTP + IOUTN at code {code} strays {100 * stray:.3g} % from its {total:.4g} uA at code 255")


def dc_figures(path):
    """Figures of the 256-code sweep: linearity of both outputs, full scale, supply and model agreement."""
    sweep = bench_sweep(path)
    sweep.require(range(CODES))
    check_steering(sweep)
    ioutp, ioutn, supply = (sweep.column_by_code(index) for index in range(3))
    linearity = worse_of_sides(ioutp, ioutn)

    # IOUTN carries the full scale at code 0, as IOUTP does at code 255.
    full_scale_error = max(abs(1e6 * ioutp[CODES - 1] - NOMINAL_FULL_SCALE_UA), abs(1e6 * ioutn[0] - NOMINAL_FULL_SCALE_UA))
    return {
        "inl_lsb": float(linearity.inl_lsb),
        "dnl_lsb": float(linearity.dnl_lsb),
        "fs_error_pct": 100 * full_scale_error / NOMINAL_FULL_SCALE_UA,
        "supply_ua": 1e6 * supply[CODES - 1],
        "supply_excess_ua": 1e6 * (supply[CODES - 1] - ioutp[CODES - 1]),
        "model_error_lsb": max(model_error_lsb(ioutp, IOUTP), model_error_lsb(ioutn, IOUTN)),
    }


def short_form_sweep(path):
    """A bench's sweep of exactly the 21 short-form codes, steered through the whole array."""
    sweep = bench_sweep(path)
    extra = sorted(set(sweep.codes.tolist()) - set(SHORT_FORM_CODES))
    if extra:
        raise ModelError(f"{path}: code {extra[0]} is not one of the short form's {len(SHORT_FORM_CODES)} codes")
    sweep.require(SHORT_FORM_CODES)
    check_steering(sweep)
    return sweep


def mc_figures(path):
    """Linearity of all 256 codes of both outputs, from the segment weights of the 21 short-form codes."""
    sweep = short_form_sweep(path)
    fits = [weights_from_currents(sweep.codes, sweep.currents[:, index], side) for index, side in enumerate(SIDES)]
    linearity = worse_of_sides(*(fit.currents() for fit in fits))
    return {"inl_lsb": float(linearity.inl_lsb), "dnl_lsb": float(linearity.dnl_lsb)}


# Figures of the DAC's compliance bench

COMPLIANCE_FILES = ("compliance_0v4.txt", "compliance_1v2.txt")


def segment_name(index):
    if index < THERMOMETER_SEGMENTS:
        return f"thermometer segment {index + 1}"
    return f"binary segment {1 << BINARY_BITS[index - THERMOMETER_SEGMENTS]}"


def compliance_sweep(path):
    """The short-form sweep at one output voltage, whose reason for no figures names its file."""
    try:
        return short_form_sweep(path)
    except NotSteered as reason:
        raise NotSteered(f"{path}: {reason}") from None


def compliance_figures(low_path, high_path):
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


BENCHES = {
    "dc": (dc_figures, ("dc.txt",)),
    "mc": (mc_figures, ("mc.txt",)),
    "compliance": (compliance_figures, COMPLIANCE_FILES),
}


def bench_files(bench, given, written):
    """The files named on the command line, or else the bench's own in $SIGNOFF_DIR."""
    if given:
        return list(given)

    # Without SIGNOFF_DIR the default would be the current folder, where an old run's file may sit.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError(f"SIGNOFF_DIR is not set and no file is given for {bench}")
    return [os.path.join(folder, name) for name in written]


def main(argv=None):
    """python3 -m embra.model dc|mc [FILE] or compliance [LOW HIGH], as a bench's post script.

    The files default to the bench's own in $SIGNOFF_DIR.
    """
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) - 1 not in (0, len(BENCHES[argv[0]][1])):
        print("usage: python3 -m embra.model dc|mc [FILE] or python3 -m embra.model compliance [LOW HIGH]", file=sys.stderr)
        return 2
    figures_of, written = BENCHES[argv[0]]
    try:
        found = figures_of(*bench_files(argv[0], argv[1:], written))
    except NotSteered as reason:
        print(f"embra.model: no figures: {reason}", file=sys.stderr)
        return 0
    except ModelError as error:
        print(f"embra.model: error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
