import math

import numpy as np
import pytest

from embra import cli, model
from embra.benches import runner
from embra.model import IOUTN, IOUTP, ModelError
from support import CASES, load_script, run_embra

FILES = CASES / "model"
BAD = FILES / "bad"

# The weights and offsets that the fixtures under tests/cases/model were written from.
CASE_GENERATOR = load_script(FILES / "generate.py", "model_cases")
KNOWN = CASE_GENERATOR.KNOWN
OFFSETS = {IOUTP: CASE_GENERATOR.OFFSETS[IOUTP], IOUTN: CASE_GENERATOR.OFFSETS[IOUTN]}
AMPERES = CASE_GENERATOR.AMPERES


def ramp():
    return np.arange(256, dtype=float)


# Linearity

@pytest.mark.parametrize("side", [IOUTP, IOUTN])
def test_ideal_weights_give_zero_inl_and_dnl(side):
    currents = model.currents(model.ideal_weights(), 3.0, side)
    assert np.max(np.abs(model.inl_lsb(currents))) < 1e-12
    assert np.max(np.abs(model.dnl_lsb(currents))) < 1e-12
    ideal = model.ideal_weights()
    assert model.worse_of_sides(model.currents(ideal), model.currents(ideal, 0.0, IOUTN)) == (0.0, 0.0)


def test_low_msb_segment_gives_hand_dnl_on_both_sides():
    weights = model.ideal_weights()
    weights[7] *= 0.98

    # Segment 7 turns on at code 128 and is 0.32 LSB low.
    # I(128) - I(127) = 128 - 0.32 - 127 = 0.68 and ILSB = 254.68 / 255,
    # so DNL(128) = 0.68 * 255 / 254.68 - 1 = -0.31915.
    hand = 0.68 * 255 / 254.68 - 1
    assert hand == pytest.approx(-0.31915, abs=1e-5)
    ioutp = model.currents(weights)
    assert model.dnl_lsb(ioutp)[128] == pytest.approx(hand, abs=1e-9)

    # IOUTN against 255 - code: IOUTN(127) = 7 * 16 + 15.68 = 127.68 and IOUTN(128) = 7 * 16 + 15 = 127,
    # so the step from 255 - code = 127 to 128 is again 0.68 over the same ILSB.
    ioutn = model.currents(weights, 0.0, IOUTN)
    assert ioutn[127] - ioutn[128] == pytest.approx(0.68)
    assert model.dnl_lsb(ioutn[::-1])[128] == pytest.approx(hand, abs=1e-9)
    assert model.worse_of_sides(ioutp, ioutn).dnl_lsb == pytest.approx(-hand, abs=1e-9)


@pytest.mark.parametrize("values", [[0.2, -0.3], [-0.3, 0.2], [0.3, 0.2], [0.2, 0.3]])
def test_worst_is_the_greatest_magnitude_in_either_order(values):
    assert model.worst(values) == pytest.approx(0.3)


@pytest.mark.parametrize("values, reason", [([], "no values"), ([0.1, math.nan], "nan or inf")])
def test_worst_of_nothing_or_nan_fails(values, reason):
    with pytest.raises(ModelError, match=reason):
        model.worst(values)


@pytest.mark.parametrize("low, high", [(0.2, 0.35), (0.35, 0.2)])
def test_worse_side_is_picked_whichever_side_it_is_on(low, high):
    def bumped(size):
        currents = ramp()
        currents[100] += size
        return currents

    # A ramp reversed is IOUTN against 255 - code, so each bump below sits on its own side.
    for positive, negative, expected in [(low, high, max(low, high)), (high, low, max(low, high))]:
        figures = model.worse_of_sides(bumped(positive), bumped(negative)[::-1])
        assert figures.inl_lsb == pytest.approx(expected)
        assert figures.dnl_lsb == pytest.approx(expected)
    assert model.worse_of_sides(bumped(low), ramp()[::-1]).inl_lsb == pytest.approx(low)
    assert model.worse_of_sides(ramp(), bumped(low)[::-1]).inl_lsb == pytest.approx(low)


@pytest.mark.parametrize("currents, reason", [
    (np.zeros(256), "no slope"),
    (np.arange(255.0), "all 256 codes"),
    (np.where(ramp() == 9, math.nan, ramp()), "nan or inf"),
])
def test_linearity_of_flat_short_or_nan_currents_fails(currents, reason):
    with pytest.raises(ModelError, match=reason):
        model.inl_lsb(currents)


# Weights from code differences

@pytest.mark.parametrize("side", [IOUTP, IOUTN])
@pytest.mark.parametrize("codes", [model.WEIGHT_CODES, range(256)], ids=["weight codes", "full sweep"])
def test_weights_come_back_from_currents(side, codes):
    currents = model.currents(KNOWN, OFFSETS[side], side)
    codes = list(codes)
    fit = model.weights_from_currents(codes[::-1], currents[codes][::-1], side)
    assert fit.weights == pytest.approx(KNOWN, abs=1e-12)
    assert fit.offset == pytest.approx(OFFSETS[side], abs=1e-12)
    assert fit.full_scale_check_lsb == pytest.approx(0.0, abs=1e-12)
    assert fit.currents() == pytest.approx(currents, abs=1e-12)


@pytest.mark.parametrize("side", [IOUTP, IOUTN])
def test_code_255_checks_the_weights_and_is_not_one(side):
    currents = model.currents(KNOWN, OFFSETS[side], side)
    currents[255] += 0.03
    fit = model.weights_from_currents(model.WEIGHT_CODES, currents[list(model.WEIGHT_CODES)], side)
    assert fit.weights == pytest.approx(KNOWN, abs=1e-12)
    span = abs(currents[255] - currents[0]) / 255
    assert fit.full_scale_check_lsb == pytest.approx(0.03 / span, abs=1e-12)


def test_weights_without_a_short_form_code_fail():
    codes = [code for code in model.WEIGHT_CODES if code != 48]
    with pytest.raises(ModelError, match="no current for code 48"):
        model.weights_from_currents(codes, model.currents(KNOWN)[codes])


@pytest.mark.parametrize("side", [IOUTP, IOUTN])
@pytest.mark.parametrize("code", [100, 255])
def test_model_error_is_the_largest_gap_to_the_sweep(side, code):
    currents = model.currents(KNOWN, OFFSETS[side], side)
    assert model.model_error_lsb(currents, side) == pytest.approx(0.0, abs=1e-12)
    currents[code] += 0.02
    span = abs(currents[255] - currents[0]) / 255
    assert model.model_error_lsb(currents, side) == pytest.approx(0.02 / span, abs=1e-12)


# Written currents

def test_short_form_file_gives_the_weights_of_both_sides():
    sweep = runner.read_currents(FILES / "short_form.txt")
    assert sweep.names == ("v-sweep", "i(vioutp)", "i(vioutn)")
    assert sweep.codes.tolist() == list(model.WEIGHT_CODES)
    for index, side in enumerate([IOUTP, IOUTN]):
        fit = model.weights_from_currents(sweep.codes, sweep.currents[:, index] / AMPERES, side)
        assert fit.weights == pytest.approx(KNOWN, abs=1e-5)
        assert fit.offset == pytest.approx(OFFSETS[side], abs=1e-5)


def test_short_form_figures_come_from_the_model_of_the_weights():
    figures = cli.figures(FILES / "short_form.txt")
    ioutp = model.currents(KNOWN, OFFSETS[IOUTP], IOUTP)
    ioutn = model.currents(KNOWN, OFFSETS[IOUTN], IOUTN)
    expected = model.worse_of_sides(ioutp, ioutn)
    assert "model_error_lsb" not in figures
    assert figures["inl_lsb"] == pytest.approx(expected.inl_lsb, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(expected.dnl_lsb, abs=1e-4)

    # The file's I(255) of IOUTP carries 0.03 LSB more than the weights give.
    assert figures["full_scale_check_lsb"] == pytest.approx(0.03 * 255 / (KNOWN.sum() + 0.03), abs=1e-4)
    spectrum = model.sine_figures(KNOWN)
    assert figures["sndr_db"] == pytest.approx(spectrum["sndr_db"], abs=1e-3)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_full_sweep_figures_come_from_the_sweep():
    figures = cli.figures(FILES / "full_sweep.txt")

    # The file's IOUTP at code 100 carries 0.02 LSB that no weight explains, and code 170 is written as 170.009.
    ioutp = model.currents(KNOWN, OFFSETS[IOUTP], IOUTP)
    ioutp[100] += 0.02
    ioutn = model.currents(KNOWN, OFFSETS[IOUTN], IOUTN)
    expected = model.worse_of_sides(ioutp, ioutn)
    assert figures["model_error_lsb"] == pytest.approx(0.02 * 255 / KNOWN.sum(), abs=1e-4)
    assert figures["inl_lsb"] == pytest.approx(expected.inl_lsb, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(expected.dnl_lsb, abs=1e-4)
    assert figures["full_scale_check_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_missing_currents_file_fails(tmp_path):
    with pytest.raises(ModelError, match=r"absent\.txt: no such currents file"):
        cli.figures(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("empty.txt", r"empty\.txt: empty, no rows of currents"),
    ("header_only.txt", r"header_only\.txt, line 1: a header of names and no rows"),
    ("missing_code.txt", r"missing_code\.txt, line 21: the rows end without code 48\b"),
    ("word.txt", r"word\.txt, line 3: 'abc' is not a number"),
    ("unequal_rows.txt", r"unequal_rows\.txt, line 3: 2 columns where line 1 has 3"),
    ("nan.txt", r"nan\.txt, line 2: 'nan' is not a finite number"),
    ("inf.txt", r"inf\.txt, line 3: '-inf' is not a finite number"),
    ("fractional_code.txt", r"fractional_code\.txt, line 9: code 4\.80110000e\+01 is not within 0\.01 of a whole number"),
    ("out_of_range.txt", r"out_of_range\.txt, line 4: code 2\.56000000e\+02 is not within 0\.01 of a whole number from 0 to 255"),
    ("duplicate_code.txt", r"duplicate_code\.txt, line 5: code 1 again, first written on line 3"),
    ("lost_code.txt", r"lost_code\.txt, line 255: the rows end without code 77, which the model needs"),
    ("blank_between.txt", r"blank_between\.txt, line 3: a blank line between rows"),
    ("three_columns.txt", r"three_columns\.txt: 3 current columns"),
])
def test_short_or_garbled_currents_file_fails(case, message):
    with pytest.raises(ModelError, match=message):
        cli.figures(BAD / case)


# Coherent sine

def test_ideal_quantiser_gives_the_ideal_sndr():
    figures = model.sine_figures(model.ideal_weights())
    assert figures["sndr_db"] == pytest.approx(49.9, abs=0.5)
    assert figures["enob"] == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("third, fifth", [(-70.0, -75.0), (-75.0, -70.0)])
def test_sfdr_takes_the_larger_spur_and_sndr_takes_both(third, fifth):
    phase = 2 * np.pi * np.arange(model.POINTS) / model.POINTS
    samples = (
        5.0 + np.sin(model.CYCLES * phase)
        + 10 ** (third / 20) * np.sin(3 * model.CYCLES * phase)
        + 10 ** (fifth / 20) * np.sin(5 * model.CYCLES * phase)
    )
    figures = model.spectrum_figures(samples)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(1e-7 + 10 ** -7.5), abs=1e-6)


@pytest.mark.parametrize("cycles, reason", [(64, "share a factor"), (2048, "between DC and half"), (0, "between DC and half")])
def test_incoherent_or_out_of_band_tone_fails(cycles, reason):
    with pytest.raises(ModelError, match=reason):
        model.sine_codes(model.POINTS, cycles)


def test_last_prime_below_half_the_record_is_accepted():
    assert len(model.sine_codes(model.POINTS, 2039)) == model.POINTS


# Mismatch

def test_mid_scale_inl_sigma_matches_the_hand_value():
    # With independent unit errors of sigma s, INL(128) = S(128) - 128 / 255 * S(255) to first order,
    # whose variance is 128 * s^2 * (1 - 128 / 255), so sigma = sqrt(128 * 127 / 255) * s = 7.98 s.
    unit_sigma = 0.01
    prediction = model.predict_mismatch(unit_sigma, samples=20000, seed=1)
    inl = model.inl_lsb(model.currents(prediction.weights))[:, 128]
    assert inl.std() == pytest.approx(math.sqrt(128 * 127 / 255) * unit_sigma, rel=0.03)


def test_mismatch_prediction_repeats_with_its_seed():
    first = model.predict_mismatch(0.01, samples=500, seed=7)
    second = model.predict_mismatch(0.01, samples=500, seed=7)
    assert np.array_equal(first.inl_lsb, second.inl_lsb)
    assert first.summary() == second.summary()
    assert set(first.summary()["inl_lsb"]) == {"mean", "sigma", "percentile_99_9", "over_limit"}


def test_summary_counts_only_values_past_the_limit():
    summary = model.summarise([0.5, 0.5 + 1e-9, 0.1, 0.2])
    assert summary["over_limit"] == 0.25
    assert summary["mean"] == pytest.approx(0.325)


@pytest.mark.parametrize("unit_sigma", [-0.01, math.nan])
def test_negative_or_nan_unit_sigma_fails(unit_sigma):
    with pytest.raises(ModelError, match="unit sigma"):
        model.predict_mismatch(unit_sigma, samples=10)


def test_the_model_command_prints_figures_of_a_currents_file():
    result = run_embra("model", FILES / "short_form.txt")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["inl_lsb", "dnl_lsb", "full_scale_check_lsb", "sfdr_db", "sndr_db", "enob"]


@pytest.mark.parametrize("case", ["absent.txt", "bad/nan.txt"])
def test_the_model_command_stops_on_a_bad_currents_file(case):
    result = run_embra("model", FILES / case)
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("embra: error: ") and case.split("/")[-1] in result.stderr


# Worse of IOUTP and IOUTN

def sides(ioutp_scale=255.0, ioutn_scale=255.0):
    """Ideal IOUTP rising to ioutp_scale uA at code 255 and IOUTN falling from ioutn_scale uA at code 0, by code."""
    return ramp() * ioutp_scale / 255, (255 - ramp()) * ioutn_scale / 255


def currents_file(path, ioutp, ioutn, codes=range(256)):
    """Currents in uA by code, written in A with no header."""
    path.write_text("".join(f" {code:.8e} {1e-6 * ioutp[code]:.12e} {1e-6 * ioutn[code]:.12e}\n" for code in codes))
    return path


def segment_8_high(extra):
    weights = model.ideal_weights()
    weights[7] += extra
    return weights


@pytest.mark.parametrize("ioutp_extra, ioutn_extra", [(16, 8), (8, 16)])
def test_fft_figures_take_the_worse_side_in_either_order(tmp_path, ioutp_extra, ioutn_extra):
    # Segment 8 turns on at code 128, where the sine crosses mid-scale, so h uA more on it adds a square
    # wave of 0 and h in phase with the tone. Its fundamental is 2h / pi, its third harmonic 2h / 3 pi,
    # and all its harmonics but the fundamental hold h^2 (1/4 - 2 / pi^2) of power. With the quantiser's
    # 1/12 LSB^2, h = 16 gives SFDR 32.16 dB, SNDR 28.90 dB and ENOB 4.509, and h = 8 gives 37.85 dB,
    # 34.51 dB and 5.440. The quantiser's own spurs move these by less than 0.03 dB at h = 16.
    ioutp = model.currents(segment_8_high(ioutp_extra))
    ioutn = model.currents(segment_8_high(ioutn_extra), 0.0, IOUTN)
    figures = cli.figures(currents_file(tmp_path / "short_form.txt", ioutp, ioutn, model.WEIGHT_CODES))

    extra = 16
    carrier = 127.5 + 2 * extra / math.pi
    sndr = 10 * math.log10(carrier ** 2 / 2 / (extra ** 2 * (1 / 4 - 2 / math.pi ** 2) + 1 / 12))
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(carrier / (2 * extra / (3 * math.pi))), abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(32.16, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(sndr, abs=0.05)
    assert figures["enob"] == pytest.approx((sndr - 1.76) / 6.02, abs=0.01)


@pytest.mark.parametrize("ioutp_error, ioutn_error", [(0.06, -0.03), (0.03, -0.06)])
def test_full_scale_check_takes_the_worse_side_in_either_order(tmp_path, ioutp_error, ioutn_error):
    # I(255) off by e against a span of 255 + |e| uA reads 255 e / (255 + |e|) LSB, whose magnitude counts.
    ioutp, ioutn = sides()
    ioutp[255] += ioutp_error
    ioutn[255] += ioutn_error
    figures = cli.figures(currents_file(tmp_path / "short_form.txt", ioutp, ioutn, model.WEIGHT_CODES))
    assert figures["full_scale_check_lsb"] == pytest.approx(0.06 * 255 / 255.06, abs=1e-9)


@pytest.mark.parametrize("ioutp_extra, ioutn_extra", [(0.1, 0.3), (0.3, 0.1)])
def test_model_error_takes_the_worse_side_in_either_order(tmp_path, ioutp_extra, ioutn_extra):
    # Code 77 is not one of the 21 codes, so the model of either side misses what it carries there. The LSB is 1 uA.
    ioutp, ioutn = sides()
    ioutp[77] += ioutp_extra
    ioutn[77] += ioutn_extra
    figures = cli.figures(currents_file(tmp_path / "sweep.txt", ioutp, ioutn))
    assert figures["model_error_lsb"] == pytest.approx(0.3, abs=1e-9)
