"""Behavioural model of embra_csdac8 from its 19 segment weights."""

import math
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
WEIGHT_CODES = (0, 1, 2, 4, 8) + tuple(range(16, 241, 16)) + (255,)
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
    """Segment weights of one side from the currents of the weight codes."""
    check_side(side)
    by_code = currents_by_code(codes, values)
    missing = [code for code in WEIGHT_CODES if code not in by_code]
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
