import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from embra import sizing
from support import CASES, ROOT

COEFFICIENTS = ROOT / "params" / "mismatch" / "nfet_01v8.toml"
BAD = CASES / "mismatch"
PART = [
    ".subckt part a b",
    ".param value = {agauss(1000, 100, 1)}",
    "r1 a b {value}",
    ".ends",
    "v1 n 0 1",
    "x1 n 0 part",
    "x2 n 0 part",
]
RESISTANCES = ["@r.x1.r1[resistance]", "@r.x2.r1[resistance]"]


@pytest.fixture(scope="module")
def runs():
    """Every run of the kit's models in this file, two at a time."""
    coefficients = sizing.load_coefficients(COEFFICIENTS)
    w, l = sizing.CHECK_SIZE
    with ThreadPoolExecutor(max_workers=sizing.PARALLEL_RUNS) as pool:
        point = pool.submit(sizing.operating_point, w, l)
        sweep = pool.submit(sizing.unit_sweep)
        point, sweep = point.result(), sweep.result()
        predicted = sizing.relative_sigma(coefficients, w, l, point.gm_over_i, point.vds, point.lambda0)
        direct = pool.submit(sizing.direct_sigma, point)
        tighter = pool.submit(sizing.choose_unit, coefficients, predicted * 0.999, sweep=sweep)
        looser = pool.submit(sizing.choose_unit, coefficients, predicted * 1.001, sweep=sweep)
        return dict(
            coefficients=coefficients, point=point, predicted=predicted,
            direct=direct.result(), tighter=tighter.result(), looser=looser.result(),
        )


# the fit against a direct run

def test_fit_agrees_with_a_direct_run_at_a_fourth_size(runs):
    w, l = sizing.CHECK_SIZE
    first_line = COEFFICIENTS.read_text().splitlines()[0]
    assert str(sizing.CHECK_SEED) not in first_line
    assert f"{w:g} x {l:g}" not in first_line
    assert runs["point"].current == pytest.approx(1e-6, rel=1e-3)

    direct = runs["direct"]
    assert len(direct.ratios) == sizing.CHECK_SAMPLES
    assert len(set(direct.ratios)) == sizing.CHECK_SAMPLES
    assert runs["predicted"] == pytest.approx(direct.sigma, rel=0.2)


def test_same_seed_gives_the_same_draws_and_another_seed_others():
    def draws(seed):
        values = sizing.run_deck(PART, ["op", "print " + " ".join(RESISTANCES)], RESISTANCES, models=False, mismatch=True, seed=seed)
        return [values[name] for name in RESISTANCES]

    first = draws(sizing.CHECK_SEED)
    assert first[0] != first[1]
    assert draws(sizing.CHECK_SEED) == first
    other = draws(sizing.CHECK_SEED + 1)
    assert other[0] != first[0] and other[1] != first[1]


# the prediction by hand

def test_prediction_is_threshold_mismatch_alone_without_beta_and_lambda():
    coefficients = sizing.Coefficients(a_vth=5.0, a_beta=0.0, a_lambda=0.0)
    sigma = sizing.relative_sigma(coefficients, 4.0, 3.0, 20.0, vds=0.2, lambda0=0.1)
    assert sigma == pytest.approx(20.0 * 5e-3 / math.sqrt(12.0), rel=1e-12)
    doubled = sizing.relative_sigma(coefficients, 8.0, 3.0, 20.0, vds=0.2, lambda0=0.1)
    assert sigma / doubled == pytest.approx(math.sqrt(2), rel=1e-12)


def test_prediction_adds_beta_and_lambda_in_quadrature():
    coefficients = sizing.Coefficients(a_vth=0.0, a_beta=3.0, a_lambda=0.4)
    sigma = sizing.relative_sigma(coefficients, 1.0, 1.0, 20.0, vds=0.5, lambda0=0.2)
    assert sigma == pytest.approx(math.hypot(0.03, 0.4 * 0.5 / 1.1), rel=1e-12)


# the unit choice

def test_a_target_just_tighter_than_a_size_gives_a_larger_area(runs):
    w, l = sizing.CHECK_SIZE
    tighter = runs["tighter"]
    assert tighter.w * tighter.l > w * l
    assert tighter.sigma <= runs["predicted"] * 0.999


def test_a_target_just_looser_than_a_size_gives_no_larger_area(runs):
    w, l = sizing.CHECK_SIZE
    looser = runs["looser"]
    assert looser.w * looser.l <= w * l
    assert looser.sigma <= runs["predicted"] * 1.001


def test_a_unit_lies_on_the_grid(runs):
    for choice in (runs["tighter"], runs["looser"]):
        for length in (choice.w, choice.l):
            assert round(length * 100) == pytest.approx(length * 100, abs=1e-9)


@pytest.mark.parametrize("case, words", [
    ("garbled.toml", ["not valid TOML"]),
    ("missing_vth.toml", ["missing coefficient 'a_vth_mv_um'"]),
    ("negative_beta.toml", ["a_beta_pct_um = -0.1"]),
    ("vth_text.toml", ["a_vth_mv_um = '3.4'"]),
    ("nan_vth.toml", ["a_vth_mv_um = nan"]),
    ("zero_vth.toml", ["a_vth_mv_um must be above 0"]),
    ("other_device.toml", ["not for sky130_fd_pr__nfet_01v8"]),
    ("absent.toml", ["no such coefficient file"]),
])
def test_a_bad_coefficient_file_stops_the_choice(case, words):
    with pytest.raises(sizing.CoefficientError) as error:
        sizing.choose_unit(BAD / case, 0.012)
    assert str(BAD / case) in str(error.value)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("target", [0.0, -0.012, math.nan, math.inf, "0.012", None])
def test_a_target_that_is_not_a_positive_fraction_stops_the_choice(target):
    with pytest.raises(sizing.SizingError, match="not a positive fraction"):
        sizing.choose_unit(COEFFICIENTS, target)


def test_a_sweep_of_another_unit_stops_the_choice():
    square = [sizing.OperatingPoint(2.0, 2.0, 0.64, 0.2, 1e-6, 18.0, 0.15)]
    with pytest.raises(sizing.SizingError, match="not this unit"):
        sizing.choose_unit(COEFFICIENTS, 0.012, sweep=square)


# the runner

def test_a_failing_run_raises():
    with pytest.raises(sizing.SimulationError, match="unknown subckt"):
        sizing.run_deck(["x1 a b nosuch"], ["op", "print v(a)"], ["v(a)"], models=False)


def test_a_run_that_prints_an_error_raises():
    circuit = ["v1 a 0 1", "r1 a 0 1k"]
    with pytest.raises(sizing.SimulationError, match="Error"):
        sizing.run_deck(circuit, ["op", "let x = nothing + 1", "print v(a)"], ["v(a)"], models=False)


def test_a_missing_number_raises_and_is_never_zero():
    circuit = ["v1 a 0 1", "r1 a 0 1k"]
    values = sizing.run_deck(circuit, ["op", "print v(a)"], ["v(a)"], models=False)
    assert values["v(a)"] == 1.0
    with pytest.raises(sizing.SimulationError, match=r"no value for v\(b\)"):
        sizing.run_deck(circuit, ["op", "print v(a)", "print v(b)"], ["v(a)", "v(b)"], models=False)


@pytest.mark.parametrize("text, words", [
    ("v(a) = nan\n", r"v\(a\) = nan"),
    ("v(a) = 1\nv(a) = 2\n", "twice"),
    ("v(a) = 1.0x\n", "not a number"),
])
def test_a_garbled_number_raises(text, words):
    with pytest.raises(sizing.SimulationError, match=words):
        sizing.read_values(text, ["v(a)"])


def test_a_missing_ngspice_raises():
    with pytest.raises(sizing.SimulationError, match="no-such-ngspice is not on PATH"):
        sizing.run_deck(["v1 a 0 1"], ["op"], [], models=False, program="no-such-ngspice")


def test_a_mismatch_run_without_a_seed_raises():
    with pytest.raises(sizing.SimulationError, match="fixed seed"):
        sizing.run_deck(["v1 a 0 1"], ["op"], [], mismatch=True)


def test_an_unknown_corner_raises():
    with pytest.raises(sizing.SimulationError, match="corner 'xx'"):
        sizing.run_deck(["v1 a 0 1"], ["op"], [], sizing.Conditions(corner="xx"))


def test_a_run_past_the_wall_limit_raises(monkeypatch):
    monkeypatch.setattr(sizing, "WALL_LIMIT", 1)
    circuit = ["v1 a 0 pulse(0 1 0 1n 1n 1u 2u)", "r1 a b 1k", "c1 b 0 1n"]
    with pytest.raises(sizing.SimulationError, match="did not finish within 1 s"):
        sizing.run_deck(circuit, ["tran 1n 100m", "print v(b)"], [], models=False)


# the fit's arithmetic

def synthetic_points():
    return [
        sizing.OperatingPoint(2.0, 2.0, 0.64, 0.9, 1e-6, 16.7, 0.09),
        sizing.OperatingPoint(2.0, 2.0, 0.64, 1.8, 1.1e-6, 16.3, 0.087),
        sizing.OperatingPoint(2.0, 2.0, 1.2, 0.9, 4.3e-5, 2.86, 0.049),
        sizing.OperatingPoint(2.0, 2.0, 1.2, 1.8, 4.4e-5, 2.86, 0.023),
    ]


def test_separation_recovers_known_mismatch():
    points = synthetic_points()
    known = np.array([[0.01, -0.02, 0.0], [-0.002, 0.001, 0.003], [0.004, 0.0, -0.01]])
    ratios = np.array([[1.0, -point.gm_over_i, point.vds / (1 + point.lambda0 * point.vds)] for point in points]) @ known
    assert sizing.separate(ratios, points) == pytest.approx(known, abs=1e-12)


def test_separation_refuses_points_that_do_not_separate():
    points = synthetic_points()
    alike = [points[0], points[0], points[2], points[2]]
    with pytest.raises(sizing.SizingError, match="do not separate"):
        sizing.separate(np.zeros((4, 3)), alike)


@pytest.mark.parametrize("areas", [(4.0, 18.0, 64.0), (64.0, 18.0, 4.0)])
def test_pelgrom_fit_and_residuals(areas):
    exact = [3.4 / math.sqrt(area) for area in areas]
    coefficient, residuals = sizing.pelgrom(areas, exact)
    assert coefficient == pytest.approx(3.4)
    assert residuals == pytest.approx((0, 0, 0), abs=1e-12)

    high = [exact[0] * 1.1] + exact[1:]
    coefficient, residuals = sizing.pelgrom(areas, high)
    assert coefficient == pytest.approx(3.4 * 3.1 / 3)
    assert residuals[0] > 0 > residuals[1] == pytest.approx(residuals[2])


@pytest.mark.parametrize("spread", [0.0, -1e-12, math.nan])
def test_pelgrom_fit_without_a_positive_coefficient_stops(spread):
    with pytest.raises(sizing.SizingError, match="the pairs give a_vth_mv_um = .*, not a positive number"):
        sizing.pelgrom((4.0, 18.0, 64.0), (spread, spread, spread), "a_vth_mv_um")


def test_pelgrom_fit_of_a_tiny_positive_spread_holds():
    coefficient, residuals = sizing.pelgrom((4.0, 18.0, 64.0), (1e-12 / 2, 1e-12 / math.sqrt(18), 1e-12 / 8))
    assert coefficient == pytest.approx(1e-12)
    assert residuals == pytest.approx((0, 0, 0), abs=1e-9)


def fake_points(biases, conditions=sizing.NOMINAL):
    """Operating points of the fit's biases without ngspice, weak ones at a high gm/I."""
    return [sizing.OperatingPoint(bias.w, bias.l, 0.64 if bias.vgs is None else bias.vgs, bias.vds, 1e-6,
                                  16.7 if bias.vgs is None else 2.86, 0.05) for bias in biases]


def fake_pairs(spread):
    """Pair currents whose log ratio at every point has a seeded normal spread of this size."""
    def pair_currents(w, l, points, pairs, seed, conditions=sizing.NOMINAL):
        ratios = spread * np.random.default_rng(seed).standard_normal((len(points), pairs))
        return np.stack([np.exp(ratios), np.ones_like(ratios)], axis=2)
    return pair_currents


def test_a_fit_without_mismatch_stops_before_writing(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "operating_points", fake_points)
    monkeypatch.setattr(sizing, "pair_currents", fake_pairs(0.0))
    path = tmp_path / "nfet_01v8.toml"
    with pytest.raises(sizing.SizingError, match="a_beta_pct_um = 0, not a positive number, so no fit is written"):
        sizing.fit_and_write(path)
    assert not path.exists()


def test_a_fit_of_a_small_mismatch_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "operating_points", fake_points)
    monkeypatch.setattr(sizing, "pair_currents", fake_pairs(1e-4))
    path = tmp_path / "nfet_01v8.toml"
    result = sizing.fit_and_write(path)
    assert all(value > 0 for value in (result.coefficients.a_vth, result.coefficients.a_beta, result.coefficients.a_lambda))
    assert list(vars(sizing.load_coefficients(path)).values()) == pytest.approx(list(vars(result.coefficients).values()), rel=1e-5)
    assert "nan" not in path.read_text()


@pytest.mark.parametrize("options, words", [
    (dict(seeds=(1001, 1001, 1003)), "seed of its own"),
    (dict(seeds=(1001, 1002)), "one seed for each"),
    (dict(sizes=((2.0, 8.0), (4.0, 4.0), (10.0, 6.4))), "different areas"),
])
def test_a_fit_with_shared_seeds_or_areas_stops(options, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.fit(**options)


def test_the_coefficient_file_reads_back(tmp_path):
    sizes = tuple(
        sizing.SizeFit(w, l, seed, 300, 3.4 / math.sqrt(w * l), 0.1, 1e-5, 0.01, -0.01, 0.2)
        for (w, l), seed in zip(sizing.FIT_SIZES, sizing.FIT_SEEDS)
    )
    result = sizing.Fit(sizing.Coefficients(3.4, 0.1, 1e-5), sizes, sizing.NOMINAL, 1e-6, 0.2, 1.2, (0.9, 1.8))
    path = tmp_path / "nfet_01v8.toml"
    sizing.write_coefficients(path, result)
    first_line = path.read_text().splitlines()[0]
    assert first_line.startswith("# Generated by embra.sizing.fit_and_write")
    assert "1001, 1002, 1003" in first_line and "2 x 2, 6 x 3, 10 x 6.4" in first_line
    assert sizing.load_coefficients(path) == sizing.Coefficients(3.4, 0.1, 1e-5)
