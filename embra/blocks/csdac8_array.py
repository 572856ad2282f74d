"""Map of embra_csdac8's unit source array and the order in which its thermometer segments turn on."""

import itertools
import math
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from embra import model
from embra.cells import cc_array
from embra.verdict import Verdict

ROWS = 16
COLUMNS = 17
THERMOMETER = tuple(f"T{number}" for number in range(1, model.THERMOMETER_SEGMENTS + 1))
BINARY = tuple(f"B{1 << bit}" for bit in model.BINARY_BITS)
REFERENCE = "R"
SPARE = "S"
LABELS = THERMOMETER + BINARY + (REFERENCE, SPARE)
UNITS = {**dict.fromkeys(THERMOMETER, 16), **{label: int(label[1:]) for label in BINARY}, REFERENCE: 16, SPARE: 1}
NUMBERS = {**{label: index for index, label in enumerate(LABELS[:-1], 1)}, SPARE: 0}
EVEN_TOLERANCE_NM = 5

# Gradient terms as powers of x and y. The order search weighs the linear and quadratic terms
# first, and the cubic and quartic ones only among orders that tie on those.
FIRST_TERMS = ((1, 0), (0, 1), (2, 0), (1, 1), (0, 2))
NEXT_TERMS = ((3, 0), (2, 1), (1, 2), (0, 3), (4, 0), (3, 1), (2, 2), (1, 3), (0, 4))
SWAP_PASSES = 20

ANGLES = tuple(range(0, 360, 15))


class MapError(Exception):
    pass


# Positions

def half_pitch_offsets(row, column):
    """Offset of a unit from the array's centre in half pitches, x to the right and y up, so that both are whole."""
    return 2 * column - (COLUMNS - 1), (ROWS - 1) - 2 * row


def place_of(x, y):
    return ((ROWS - 1) - y) // 2, (x + COLUMNS - 1) // 2


OFFSETS = {(row, column): half_pitch_offsets(row, column) for row in range(ROWS) for column in range(COLUMNS)}


def positions_of(grid):
    """Half-pitch offsets of each label's units."""
    found = {label: [] for label in LABELS}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            found[label].append(OFFSETS[row, column])
    return found


# The map

def array_map():
    """Label of every unit, 16 rows of 17 with the top row first.

    The array splits into quads, four units mirrored in both axes, and pairs mirrored about the
    centre row in the middle column. Each 16-unit segment takes four quads whose column offsets
    are one balanced half of 1 to 8 pitches and whose row offsets are one balanced half of the
    eight row pairs, so every one has the same first and second moments.
    """
    across = balanced_halves(range(2, COLUMNS, 2))
    up = balanced_halves(range(1, ROWS, 2))
    groups = [tuple((xs[index], ys[(index + shift) % 4]) for index in range(4)) for xs in across for ys in up for shift in range(4)]
    split, reference_quad, four_quad, eight_quads, two_row = binary_placement(groups)

    grid = [[None] * COLUMNS for _ in range(ROWS)]

    def place(label, positions):
        for x, y in positions:
            row, column = place_of(x, y)
            grid[row][column] = label

    # B1 and the spare share the centre pair nearest the middle, each half a row pitch off it.
    place("B1", [(0, 1)])
    place(SPARE, [(0, -1)])
    place("B2", pair(two_row))
    place("B4", quad(four_quad))
    place("B8", [position for corner in eight_quads for position in quad(corner)])
    place(REFERENCE, quad(reference_quad))
    for y in range(3, ROWS, 2):
        if y != two_row:
            place(REFERENCE, pair(y))

    whole_groups = [group for index, group in enumerate(groups) if index != split]
    for label, group in zip(THERMOMETER, whole_groups):
        place(label, [position for corner in group for position in quad(corner)])
    return check_grid(grid)


def balanced_halves(values):
    """Two halves of values with equal sums of squares, the first holding the first value."""
    values = tuple(values)
    total = sum(value * value for value in values)
    for half in itertools.combinations(values, len(values) // 2):
        if half[0] == values[0] and 2 * sum(value * value for value in half) == total:
            return half, tuple(value for value in values if value not in half)
    raise MapError(f"offsets {values} have no two halves with equal sums of squares")


def quad(corner):
    x, y = corner
    return [(x, y), (-x, y), (x, -y), (-x, -y)]


def pair(y):
    return [(0, y), (0, -y)]


def binary_placement(groups):
    """The balanced group split among B8, B4 and the reference, and the centre pair of B2, that leave the binary segments the least second-moment error.

    A binary segment's error in x squared or y squared is its moment against the thermometer
    segments' mean for its units. Any set of binary segments can be on together, so for each term
    we take the larger of the summed positive errors and the summed negative ones.
    """
    targets = (Fraction(sum(x * x for x, _ in groups[0]), 4), Fraction(sum(y * y for _, y in groups[0]), 4))
    reach = ((COLUMNS - 1) ** 2, (ROWS - 1) ** 2)

    def errors(positions):
        return [sum(position[axis] ** 2 for position in positions) - len(positions) * targets[axis] for axis in (0, 1)]

    def score(segments):
        total = 0
        each = [errors(positions) for positions in segments]
        for axis in (0, 1):
            values = [error[axis] for error in each]
            total += max(sum(value for value in values if value > 0), -sum(value for value in values if value < 0)) / reach[axis]
        return total

    best = None
    for index, group in enumerate(groups):
        for reference_quad in group:
            rest = [corner for corner in group if corner != reference_quad]
            for four_quad in rest:
                eight_quads = tuple(corner for corner in rest if corner != four_quad)
                eight = [position for corner in eight_quads for position in quad(corner)]
                for two_row in range(3, ROWS, 2):
                    total = score([eight, quad(four_quad), pair(two_row), [(0, 1)]])
                    if best is None or total < best[0]:
                        best = (total, index, reference_quad, four_quad, eight_quads, two_row)
    return best[1:]


def raster_map():
    """The plain arrangement: runs of each segment's units in raster order from the top left, T1 to T15, then B8 to B1, the reference and the spare."""
    labels = [label for label in LABELS for _ in range(UNITS[label])]
    return check_grid([labels[row * COLUMNS:(row + 1) * COLUMNS] for row in range(ROWS)])


def check_grid(grid):
    """The grid as a tuple of rows, or one error naming what is wrong with it."""
    if not isinstance(grid, (list, tuple)) or len(grid) != ROWS:
        raise MapError(f"the map must hold {ROWS} rows, not {len(grid) if isinstance(grid, (list, tuple)) else repr(grid)}")
    for row, labels in enumerate(grid):
        if not isinstance(labels, (list, tuple)) or len(labels) != COLUMNS:
            found = len(labels) if isinstance(labels, (list, tuple)) else repr(labels)
            raise MapError(f"row {row} of the map must hold {COLUMNS} labels, not {found}")
        for column, label in enumerate(labels):
            if not isinstance(label, str) or label not in UNITS:
                raise MapError(f"row {row}, column {column}: unknown label {label!r}; the labels are {' '.join(LABELS)}")
    counts = Counter(label for labels in grid for label in labels)
    for label in LABELS:
        if counts[label] != UNITS[label]:
            raise MapError(f"segment {label} has {counts[label]} units in the map where it needs {UNITS[label]}")
    return tuple(tuple(labels) for labels in grid)


def segment_numbers(grid):
    """The map in cc_array's numbering: T1 to T15 as 1 to 15, B8 to B1 as 16 to 19, the reference as 20 and the spare as 0."""
    return tuple(tuple(NUMBERS[label] for label in labels) for labels in check_grid(grid))


# Centroids

@dataclass(frozen=True)
class Centroid:
    label: str
    units: int
    x_nm: Fraction
    y_nm: Fraction
    tolerance_x_nm: Fraction
    tolerance_y_nm: Fraction

    @property
    def excess(self):
        """The larger offset of the two axes as a fraction of its tolerance."""
        return max(abs(self.x_nm) / self.tolerance_x_nm, abs(self.y_nm) / self.tolerance_y_nm)


def centroid(label, units, x_nm, y_nm, pitch):
    """A segment's centroid offset from the array centre, with the tolerance of its unit count."""
    pitch_x, pitch_y = check_pitch(pitch)
    if units % 2:
        tolerance = (Fraction(pitch_x, 2), Fraction(pitch_y, 2))
    else:
        tolerance = (Fraction(EVEN_TOLERANCE_NM), Fraction(EVEN_TOLERANCE_NM))
    return Centroid(label, units, Fraction(x_nm), Fraction(y_nm), *tolerance)


def check_pitch(pitch):
    try:
        pitch_x, pitch_y = pitch
    except (TypeError, ValueError):
        raise MapError(f"pitch {pitch!r} must be a column and a row pitch in nm") from None
    for value in (pitch_x, pitch_y):
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise MapError(f"pitch {pitch!r} must be two whole numbers of nm above 0")
    return pitch_x, pitch_y


def centroid_errors(grid, pitch):
    """Every segment's centroid offset from the array centre in nm, with its tolerance."""
    pitch_x, pitch_y = check_pitch(pitch)
    found = positions_of(check_grid(grid))
    centroids = []
    for label in LABELS:
        positions = found[label]
        x_nm = Fraction(sum(x for x, _ in positions) * pitch_x, 2 * len(positions))
        y_nm = Fraction(sum(y for _, y in positions) * pitch_y, 2 * len(positions))
        centroids.append(centroid(label, len(positions), x_nm, y_nm, pitch))
    return tuple(centroids)


def check_centroids(centroids):
    """Pass when every centroid lies within its tolerance, naming the worst either way."""
    centroids = tuple(centroids)
    if not centroids:
        return Verdict(False, "no centroids to check")
    worst = max(centroids, key=lambda item: item.excess)
    units = "1 unit" if worst.units == 1 else f"{worst.units} units"
    where = (f"{worst.label} of {units} lies at ({nm_text(worst.x_nm)}, {nm_text(worst.y_nm)}) nm "
             f"from the centre against ({nm_text(worst.tolerance_x_nm)}, {nm_text(worst.tolerance_y_nm)}) nm")
    over = [item.label for item in centroids if item.excess > 1]
    if over:
        return Verdict(False, f"{len(over)} of {len(centroids)} segments off centre ({' '.join(over)}); the worst, {where}")
    return Verdict(True, f"{len(centroids)} segments on centre; the nearest to its tolerance, {where}")


def nm_text(value):
    return f"{float(value):.3f}".rstrip("0").rstrip(".")


# Switching order

def switching_order(grid):
    """Turn-on order of the thermometer segments that keeps their cumulative gradient error smallest.

    Each term's error is the segment's moment against the thermometer mean. A greedy pass takes
    the segment that brings the running sum closest to zero, and swap passes then improve the
    worst step, at most SWAP_PASSES times.
    """
    found = positions_of(check_grid(grid))
    terms = FIRST_TERMS + NEXT_TERMS
    reach = {term: max(abs(x ** term[0] * y ** term[1]) for x, y in OFFSETS.values()) for term in terms}
    common = math.lcm(*reach.values())
    scale = {term: common // reach[term] for term in terms}

    # Deviations are scaled by the segment count so that they stay whole.
    moments = {term: {label: sum(x ** term[0] * y ** term[1] for x, y in found[label]) for label in THERMOMETER} for term in terms}
    deviation = {term: {label: len(THERMOMETER) * moments[term][label] - sum(moments[term].values()) for label in THERMOMETER} for term in terms}

    def step_cost(sums, terms_of):
        return sum(abs(sums[term]) * scale[term] for term in terms_of)

    def order_cost(order):
        sums = dict.fromkeys(terms, 0)
        first = following = 0
        for label in order:
            for term in terms:
                sums[term] += deviation[term][label]
            first = max(first, step_cost(sums, FIRST_TERMS))
            following = max(following, step_cost(sums, NEXT_TERMS))
        return first, following

    # greedy pass
    order = []
    sums = dict.fromkeys(terms, 0)
    remaining = list(THERMOMETER)
    while remaining:
        def after(label):
            trial = {term: sums[term] + deviation[term][label] for term in terms}
            return step_cost(trial, FIRST_TERMS), step_cost(trial, NEXT_TERMS), THERMOMETER.index(label)

        chosen = min(remaining, key=after)
        for term in terms:
            sums[term] += deviation[term][chosen]
        order.append(chosen)
        remaining.remove(chosen)

    # swap passes
    best = order_cost(order)
    for _ in range(SWAP_PASSES):
        improved = False
        for first, second in itertools.combinations(range(len(order)), 2):
            trial = list(order)
            trial[first], trial[second] = trial[second], trial[first]
            cost = order_cost(trial)
            if cost < best:
                order, best, improved = trial, cost, True
        if not improved:
            break
    return tuple(order)


def check_order(order):
    order = tuple(order)
    if not all(isinstance(label, str) for label in order) or sorted(order) != sorted(THERMOMETER):
        raise MapError(f"the order must name each of {' '.join(THERMOMETER)} once, not {' '.join(map(str, order))}")
    return order


# Gradients

def gradient_weights(grid, order, linear, quadratic, angle=0.0):
    """The 19 segment weights, thermometer segments in turn-on order and then B8 to B1, in unit currents.

    Each unit's current is scaled by 1 + g(x, y), with x and y in pitches from the centre. The
    linear term runs along angle, in degrees from the x axis, and reaches linear at the unit
    farthest along it. The quadratic term grows with the square of the distance from the centre
    and reaches quadratic at the corner units.
    """
    grid = check_grid(grid)
    order = check_order(order)
    for name, value in (("linear", linear), ("quadratic", quadratic), ("angle", angle)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MapError(f"the {name} gradient {value!r} is not a finite number")

    labels = np.array([grid[row][column] for row, column in OFFSETS])
    x, y = (np.array([offset[axis] for offset in OFFSETS.values()]) / 2.0 for axis in (0, 1))
    along = x * math.cos(math.radians(angle)) + y * math.sin(math.radians(angle))
    distance = x ** 2 + y ** 2
    current = 1.0 + linear * along / np.max(np.abs(along)) + quadratic * distance / np.max(distance)
    return np.array([current[labels == label].sum() for label in order + BINARY])


def gradient_study(grid, order, linear, quadratic):
    """Worst |INL| and |DNL| of either output under the linear gradient in each of ANGLES, with the quadratic one of either sign."""
    weights = np.array([gradient_weights(grid, order, linear, sign * quadratic, angle) for angle in ANGLES for sign in (1, -1)])
    figures = model.worse_of_sides(model.currents(weights), model.currents(weights, 0.0, model.IOUTN))
    return model.Worst(float(model.worst(figures.inl_lsb)), float(model.worst(figures.dnl_lsb)))


# Report

def report(unit, linear_pct, quadratic_pct):
    """Lines that print the map, its order, its centroid check and the gradient study, with the centroid verdict."""
    grid = array_map()
    order = switching_order(grid)

    # cc_array sizes its rows for the tracks that this map needs.
    pitch = cc_array.pitches(unit, segment_numbers(grid))
    verdict = check_centroids(centroid_errors(grid, pitch))

    lines = [f"Unit source map of embra_csdac8, {ROWS} rows of {COLUMNS} units, top row first", ""]
    lines += ["  " + " ".join(f"{label:>3}" for label in labels) for labels in grid]
    lines += [
        "",
        f"Turn-on order: {' '.join(order)}",
        f"Pitch: {pitch[0] / 1000:g} um by {pitch[1] / 1000:g} um",
        verdict.line("centroids"),
        "",
        f"Gradients: {linear_pct:g} % linear in {len(ANGLES)} directions from the centre to the farthest unit, "
        f"with {quadratic_pct:g} % quadratic of either sign from the centre to the corners",
        f"{'Map':<14} {'Order':<16} {'INL (LSB)':>10} {'DNL (LSB)':>10}",
    ]
    raster = raster_map()
    studies = (
        ("computed map", "searched order", grid, order),
        ("raster map", "searched order", raster, switching_order(raster)),
        ("raster map", "index order", raster, THERMOMETER),
    )
    for map_name, order_name, study_grid, study_order in studies:
        figures = gradient_study(study_grid, study_order, linear_pct / 100, quadratic_pct / 100)
        lines.append(f"{map_name:<14} {order_name:<16} {figures.inl_lsb:>10.4f} {figures.dnl_lsb:>10.4f}")
    return lines, verdict
