from collections import Counter
from fractions import Fraction

import numpy as np
import pytest

from embra import model, params
from embra.blocks import csdac8_array as array
from embra.blocks.csdac8_array import MapError
from embra.cells import cc_array
from support import ROOT, run_embra

DAC_SET = ROOT / "params" / "csdac8.toml"
PITCH = (6190, 7680)


@pytest.fixture(scope="module")
def grid():
    return array.array_map()


@pytest.fixture(scope="module")
def order(grid):
    return array.switching_order(grid)


def swapped(grid, first, second):
    rows = [list(labels) for labels in grid]
    (row_a, column_a), (row_b, column_b) = first, second
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    return rows


# The map

def test_every_segment_has_its_units_in_272_positions(grid):
    assert len(grid) == 16 and all(len(labels) == 17 for labels in grid)
    counts = Counter(label for labels in grid for label in labels)
    assert sum(counts.values()) == 272
    assert counts == Counter(array.UNITS)
    assert [counts[f"T{number}"] for number in range(1, 16)] == [16] * 15
    assert [counts[label] for label in ("B8", "B4", "B2", "B1", "R", "S")] == [8, 4, 2, 1, 16, 1]


def test_the_map_is_the_same_on_every_call(grid, order):
    assert array.array_map() == grid
    assert array.switching_order(array.array_map()) == order


def test_every_centroid_is_within_its_tolerance(grid):
    for pitch in (PITCH, (1000, 1000), (5185, 9995)):
        centroids = array.centroid_errors(grid, pitch)
        assert array.check_centroids(centroids).passed
        for item in centroids:
            if item.units % 2 == 0:
                assert (item.x_nm, item.y_nm) == (0, 0)
            else:
                assert (item.x_nm, item.y_nm) == (0, Fraction(pitch[1], 2) if item.label == "B1" else -Fraction(pitch[1], 2))


def test_every_segment_but_the_odd_ones_is_symmetric_in_both_axes(grid):
    found = array.positions_of(grid)
    for label, positions in found.items():
        if array.UNITS[label] % 2:
            continue
        places = set(positions)
        assert places == {(-x, y) for x, y in places}, label
        assert places == {(x, -y) for x, y in places}, label


def test_thermometer_segments_share_their_first_and_second_moments(grid):
    found = array.positions_of(grid)
    for power in ((1, 0), (0, 1), (2, 0), (1, 1), (0, 2)):
        moments = {sum(x ** power[0] * y ** power[1] for x, y in found[label]) for label in array.THERMOMETER}
        assert len(moments) == 1, power


def test_no_row_needs_more_tracks_than_the_unit_height_gives(grid):
    unit = params.load(str(DAC_SET)).unit
    assert cc_array.pitches(unit, array.segment_numbers(grid)) == PITCH
    assert max(len(set(labels)) for labels in grid) <= 9


# Centroid check

def test_a_unit_moved_one_pitch_fails_the_centroid_check(grid):
    # T1 at row 1, column 1 trades places with the unit to its right, so both move one column pitch.
    moved = swapped(grid, (1, 1), (1, 2))
    labels = {grid[1][1], grid[1][2]}
    assert "T1" in labels and all(array.UNITS[label] == 16 for label in labels)
    verdict = array.check_centroids(array.centroid_errors(moved, PITCH))
    assert not verdict.passed
    assert "2 of 21 segments off centre" in verdict.reason
    assert "386.875" in verdict.reason


@pytest.mark.parametrize("axis", ["x", "y"])
def test_an_even_segment_just_past_5_nm_fails(axis):
    def checked(offset):
        x_nm, y_nm = (offset, 0) if axis == "x" else (0, offset)
        return array.check_centroids([array.centroid("T4", 16, x_nm, y_nm, PITCH)])

    assert checked(Fraction(5)).passed
    assert checked(Fraction(-5)).passed
    assert not checked(Fraction(5001, 1000)).passed
    assert not checked(Fraction(-5001, 1000)).passed


@pytest.mark.parametrize("axis, half", [("x", Fraction(PITCH[0], 2)), ("y", Fraction(PITCH[1], 2))])
def test_an_odd_segment_just_past_half_a_pitch_fails(axis, half):
    def checked(label, units, offset):
        x_nm, y_nm = (offset, 0) if axis == "x" else (0, offset)
        return array.check_centroids([array.centroid(label, units, x_nm, y_nm, PITCH)])

    assert checked("B1", 1, half).passed
    assert checked("S", 1, -half).passed
    assert not checked("B1", 1, half + Fraction(1, 1000)).passed
    assert not checked("S", 1, -half - Fraction(1, 1000)).passed
    assert not checked("B2", 2, half).passed


def test_the_worst_centroid_is_named_in_either_order():
    near = array.centroid("T2", 16, 7, 0, PITCH)
    far = array.centroid("T9", 16, 0, -12, PITCH)
    for centroids in ([near, far], [far, near]):
        verdict = array.check_centroids(centroids)
        assert not verdict.passed
        assert "the worst, T9 of 16 units lies at (0, -12) nm" in verdict.reason


def test_no_centroids_fail():
    assert not array.check_centroids([]).passed


@pytest.mark.parametrize("pitch", [None, 6190, (6190,), (6190, 0), (6190.0, 7680), (True, 7680)])
def test_a_garbled_pitch_fails(grid, pitch):
    with pytest.raises(MapError, match="pitch"):
        array.centroid_errors(grid, pitch)


# Garbled maps

def garbled_maps():
    grid = array.array_map()
    rows = [list(labels) for labels in grid]
    unknown = [list(labels) for labels in grid]
    unknown[3][5] = "T16"
    not_text = [list(labels) for labels in grid]
    not_text[0][0] = 12
    recounted = [list(labels) for labels in grid]
    recounted[0][0] = "T1" if recounted[0][0] != "T1" else "T2"
    return [
        (rows[:-1], "must hold 16 rows, not 15"),
        (rows + [rows[0]], "must hold 16 rows, not 17"),
        ([labels[:-1] for labels in rows], "row 0 of the map must hold 17 labels, not 16"),
        (rows[:5] + ["T1 " * 17] + rows[6:], "row 5 of the map must hold 17 labels"),
        (unknown, "row 3, column 5: unknown label 'T16'"),
        (not_text, "row 0, column 0: unknown label 12"),
        (recounted, "units in the map where it needs 16"),
        ("T1", "must hold 16 rows"),
        (None, "must hold 16 rows"),
    ]


@pytest.mark.parametrize("index", range(len(garbled_maps())))
def test_a_garbled_map_fails_with_a_clear_message(index):
    garbled, words = garbled_maps()[index]
    for function in (array.check_grid, array.switching_order, lambda grid: array.centroid_errors(grid, PITCH)):
        with pytest.raises(MapError, match=words.replace("(", r"\(")):
            function(garbled)


@pytest.mark.parametrize("garbled", [
    array.THERMOMETER[:-1],
    array.THERMOMETER[:-1] + ("T1",),
    array.THERMOMETER[:-1] + ("B8",),
    array.THERMOMETER + ("T1",),
    array.THERMOMETER[:-1] + (15,),
])
def test_a_garbled_order_fails(grid, garbled):
    with pytest.raises(MapError, match="must name each of T1"):
        array.gradient_weights(grid, garbled, 0.01, 0.01)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.01", None])
def test_a_gradient_that_is_not_a_number_fails(grid, order, value):
    with pytest.raises(MapError, match="not a finite number"):
        array.gradient_weights(grid, order, value, 0.01)


# Gradients

def test_no_gradient_gives_the_ideal_weights(grid, order):
    assert np.array_equal(array.gradient_weights(grid, order, 0.0, 0.0), model.ideal_weights())


def test_linear_gradient_on_the_raster_map_matches_a_hand_sum():
    # T1 takes the first 16 units of the top row, 7.5 row pitches up, where a gradient along y reaches its full 1 %.
    raster = array.raster_map()
    weights = array.gradient_weights(raster, array.THERMOMETER, 0.01, 0.0, angle=90)
    assert weights[0] == pytest.approx(16 * 1.01)

    # The quadratic term reaches 1 % at the corners, 8 column and 7.5 row pitches out.
    weights = array.gradient_weights(raster, array.THERMOMETER, 0.0, 0.01)
    hand = 16 + 0.01 * sum(((column - 8) ** 2 + 7.5 ** 2) / (8 ** 2 + 7.5 ** 2) for column in range(16))
    assert weights[0] == pytest.approx(hand)


def test_thermometer_weights_of_the_map_are_equal_under_any_linear_and_quadratic_gradient(grid, order):
    for angle in array.ANGLES:
        weights = array.gradient_weights(grid, order, 0.013, -0.007, angle)
        assert np.ptp(weights[:15]) < 1e-12


def test_the_chosen_order_leaves_less_inl_than_the_row_by_row_order(grid, order):
    chosen = array.gradient_study(grid, order, 0.01, 0.01)
    raster = array.raster_map()
    row_by_row = array.gradient_study(raster, array.THERMOMETER, 0.01, 0.01)
    assert chosen.inl_lsb < row_by_row.inl_lsb / 10
    assert chosen.dnl_lsb < row_by_row.dnl_lsb / 10


def test_the_search_alone_reduces_the_row_by_row_inl():
    raster = array.raster_map()
    searched = array.gradient_study(raster, array.switching_order(raster), 0.01, 0.01)
    plain = array.gradient_study(raster, array.THERMOMETER, 0.01, 0.01)
    assert searched.inl_lsb < plain.inl_lsb / 2


def test_the_searched_order_alternates_the_cumulative_linear_error():
    raster = array.raster_map()
    found = array.positions_of(raster)
    heights = {label: sum(y for _, y in found[label]) for label in array.THERMOMETER}
    mean = sum(heights.values()) / 15

    def running(order):
        return np.cumsum([heights[label] - mean for label in order])

    searched = running(array.switching_order(raster))
    plain = running(array.THERMOMETER)
    assert np.max(np.abs(searched)) < np.max(np.abs(plain)) / 4
    assert np.sum(np.diff(np.sign(searched[:-1])) != 0) >= 7


def test_the_order_breaks_ties_on_the_quartic_terms(grid, order):
    found = array.positions_of(grid)
    quartic = {label: sum(x ** 4 for x, _ in found[label]) for label in array.THERMOMETER}
    mean = sum(quartic.values()) / 15

    def worst_running(sequence):
        return np.max(np.abs(np.cumsum([quartic[label] - mean for label in sequence])))

    assert worst_running(order) < worst_running(array.THERMOMETER)


# The command

def test_array_map_command_prints_the_map_and_the_study(grid, order):
    result = run_embra("array-map", DAC_SET, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for labels in grid:
        assert "  " + " ".join(f"{label:>3}" for label in labels) in lines
    assert f"Turn-on order: {' '.join(order)}" in lines
    assert "Pitch: 6.19 um by 7.68 um" in lines
    assert any(line.startswith("PASS centroids: 21 segments on centre") for line in lines)
    assert sum(line.startswith(("computed map", "raster map")) for line in lines) == 3


def test_array_map_command_is_the_same_under_any_hash_seed():
    outputs = {run_embra("array-map", DAC_SET, cwd=ROOT, hash_seed=seed).stdout for seed in ("0", "1", "2")}
    assert len(outputs) == 1


@pytest.mark.parametrize("arguments, words", [
    (("no_such_set.toml",), "no such parameter file"),
    ((DAC_SET, "--linear", "nan"), "linear gradient nan is not a finite number"),
])
def test_array_map_command_fails_on_a_bad_input(tmp_path, arguments, words):
    result = run_embra("array-map", *arguments, cwd=tmp_path)
    assert result.returncode == 2
    assert words in result.stderr
