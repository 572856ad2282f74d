"""The command line that every bench's post script runs, and the readers and guards that the benches share."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from embra.model import CODE_TOLERANCE, CODES, IOUTN, IOUTP, SIDES, WEIGHT_CODES, ModelError, weights_from_currents, whole_code

BENCH_COLUMNS = ("code", IOUTP, IOUTN, "supply")
LEAST_FULL_SCALE_UA = 200.0
STEERING_TOLERANCE = 0.01
BAND_LSB = 0.5


class NotSteered(Exception):
    """The currents or waveforms show that the code did not steer the whole array, so no figure stands."""


class NoFigures(Exception):
    """The waveforms show that a figure cannot be trusted, so none is printed."""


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
    lines = read_lines(path, "currents")

    names = ()
    width = None
    width_line = None
    rows = []
    first_line = {}
    last_line = 0
    for number, words in worded_lines(path, lines):
        where = f"{path}, line {number}"
        if not rows and not names and all(number_or_none(word) is None for word in words):
            names = tuple(words)
            width, width_line = len(words), number
            continue
        values = finite_numbers(where, words)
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


def read_lines(path, kind):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such {kind} file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read().splitlines()


def worded_lines(path, lines):
    """The number and words of each line that holds any; a blank line between two of them fails."""
    blank = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            blank = blank or number
            continue
        if blank:
            raise ModelError(f"{path}, line {blank}: a blank line between rows")
        yield number, words


def finite_numbers(where, words):
    values = [number_or_none(word) for word in words]
    for word, value in zip(words, values):
        if value is None:
            raise ModelError(f"{where}: '{word}' is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{where}: '{word}' is not a finite number")
    return values


def number_or_none(word):
    try:
        return float(word)
    except ValueError:
        return None


# Steering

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


def coded_sweep(path, codes, named):
    """A bench's sweep of exactly the given codes, steered through the whole array."""
    sweep = bench_sweep(path)
    extra = sorted(set(sweep.codes.tolist()) - set(codes))
    if extra:
        raise ModelError(f"{path}: code {extra[0]} is not one of the {named}")
    sweep.require(codes)
    check_steering(sweep)
    return sweep


def weight_sweep(path):
    return coded_sweep(path, WEIGHT_CODES, f"{len(WEIGHT_CODES)} weight codes")


def weight_fits(sweep):
    """The segment weights of IOUTP and of IOUTN from a sweep that holds the weight codes."""
    return [weights_from_currents(sweep.codes, sweep.currents[:, index], side) for index, side in enumerate(SIDES)]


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
    lines = read_lines(path, "waveform")

    header = None
    rows = []
    for number, words in worded_lines(path, lines):
        where = f"{path}, line {number}"
        if header is None:
            if tuple(words) != tuple(names):
                found = " ".join(words) if all(number_or_none(word) is None for word in words) else "no header"
                raise ModelError(f"{where}: columns '{found}', where the bench writes '{' '.join(names)}'")
            header = number
            continue

        if len(words) != len(names):
            raise ModelError(f"{where}: {len(words)} columns where the header has {len(names)}")
        values = finite_numbers(where, words)
        if rows and values[0] <= rows[-1][0]:
            raise ModelError(f"{where}: time {words[0]} s does not follow {rows[-1][0]:.8e} s on the row before")
        rows.append(values)

    if header is None:
        raise ModelError(f"{path}: empty, no header and no rows of waveforms")
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} rows of waveforms, where a time column needs at least 2")

    table = np.array(rows)
    return Waveforms(path, {name: table[:, index] for index, name in enumerate(names)})


# Bands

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


# Command line

def bench_files(bench, given, written):
    """The files named on the command line, or else the bench's own in $SIGNOFF_DIR."""
    if given:
        return list(given)

    # Without SIGNOFF_DIR the default would be the current folder, where an old run's file may sit.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError(f"SIGNOFF_DIR is not set and no file is given for {bench}")
    return [os.path.join(folder, name) for name in written]


def usage(bench, arguments=("FILE",)):
    return f"usage: python3 -m embra.benches.{bench} [{' '.join(arguments)}]"


def run(bench, figures_of, written, argv=None, arguments=("FILE",), usage_line=None):
    """Print the figures of a bench's written files, or the reason there are none, and return the exit status."""
    program = f"embra.benches.{bench}"
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, len(written)):
        print(usage_line or usage(bench, arguments), file=sys.stderr)
        return 2

    return report(program, lambda: figures_of(*bench_files(bench, argv, written)))


def report(program, work, failures=()):
    """Print the figures that work returns, or the reason there are none, and return the exit status.

    An exception of one of the failures' types is a failed simulation and exits 1, a bad
    input exits 2, and figures that a guard withholds exit 0 with none printed.
    """
    try:
        found = work()
    except failures as reason:
        print(f"{program}: simulation failed: {reason}", file=sys.stderr)
        return 1
    except (NotSteered, NoFigures) as reason:
        print(f"{program}: no figures: {reason}", file=sys.stderr)
        return 0
    except ModelError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
