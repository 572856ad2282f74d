import pytest

from support import CASES, ROOT, printed_figures, run_deck_text

DECK = ROOT / "benches" / "switch_row.sp"
STANDINS = [CASES / "switch_row" / "switch_row_standin.sp", CASES / "switch_row" / "mirror_standin.sp"]
SEGMENTS = range(19)
WEIGHTS = [16] * 15 + [8, 4, 2, 1]

PARAMETERS = {f"{quantity}_{segment}": value for segment in SEGMENTS
              for quantity, value in (("ns", 0.2), ("slope", 0), ("leakp", 0), ("leakn", 0))}
PARAMETERS.update(on_share=1, leak_rise=0, vbn_final=0.6, vbc_final=0.8)


def run_deck(tmp_path, deck=None, finished=True, **changes):
    """What the deck printed on the stand-ins, and ngspice's whole output."""
    result = run_deck_text(deck or DECK.read_text(), STANDINS, dict(PARAMETERS, **changes), tmp_path)
    if finished:
        assert result.returncode == 0, result.stdout + result.stderr
    return printed_figures(result.stdout), result.stdout + result.stderr


def figures_of(tmp_path, **changes):
    return run_deck(tmp_path, **changes)[0]


def test_exact_segments_give_no_shift_and_every_figure(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["shift_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["off_pa"] == pytest.approx(0, abs=1e-3)
    assert figures["ns_headroom_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["vbc_v"] == pytest.approx(0.8, abs=1e-6)
    for segment in SEGMENTS:
        assert f"shift_pct_{segment}" in figures and f"ns_v_{segment}" in figures


@pytest.mark.parametrize("first, second", [(0.0012, 0.0013), (0.0013, 0.0012)])
def test_shift_is_the_worst_segment(tmp_path, first, second):
    # A slope of 0.13 % a volt over 0.8 V is a shift of 0.104 %, just past the 0.098 % row.
    figures = figures_of(tmp_path, slope_3=first, slope_18=second)
    assert figures["shift_pct_3"] == pytest.approx(80 * first, rel=1e-3)
    assert figures["shift_pct_18"] == pytest.approx(80 * second, rel=1e-3)
    assert figures["shift_pct"] == pytest.approx(0.104, rel=1e-3)


def test_leakage_of_the_other_heads_does_not_shift_a_segment_that_it_does_not_change(tmp_path):
    # 40 nA leaks into IOUTP from segment 5 whenever it is off, the same at both voltages.
    figures = figures_of(tmp_path, leakp_5="40n")
    assert figures["shift_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("500p", "481p"), ("481p", "500p")])
def test_off_current_is_the_whole_bus(tmp_path, first, second):
    # 981 pA from two heads together is just past the 980 pA row.
    figures = figures_of(tmp_path, leakn_4=first, leakn_16=second)
    assert figures["off_pa"] == pytest.approx(981, rel=1e-4)


@pytest.mark.parametrize("rise, factor", [(0.5, 1.4), (-0.5, 1.0)])
def test_off_current_takes_the_larger_of_the_two_voltages(tmp_path, rise, factor):
    # A leak rising 50 % a volt is 1.4 times as large at 1.2 V; one falling as fast is largest at 0.4 V.
    figures = figures_of(tmp_path, leakn_9="100n", leak_rise=rise)
    assert figures["off_pa"] == pytest.approx(factor * 1e5, rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.149, 0.21), (0.21, 0.149)])
def test_source_drain_is_the_lowest_segment(tmp_path, first, second):
    # 0.149 V is just past the 0.15 V row.
    figures = figures_of(tmp_path, ns_4=first, ns_17=second)
    assert figures["ns_headroom_v"] == pytest.approx(0.149, abs=1e-6)
    assert figures["ns_v_4"] == pytest.approx(first, abs=1e-6)
    assert figures["ns_v_17"] == pytest.approx(second, abs=1e-6)


def test_vbc_comes_from_the_mirror(tmp_path):
    figures = figures_of(tmp_path, vbc_final=0.847)
    assert figures["vbc_v"] == pytest.approx(0.847, abs=1e-6)


@pytest.mark.parametrize("on_share, printed", [(0.949, False), (0.951, True), (1.049, True), (1.051, False)])
def test_guard_of_5_pct_on_every_segment(tmp_path, on_share, printed):
    figures = figures_of(tmp_path, on_share=on_share)
    if printed:
        assert figures["shift_pct"] == pytest.approx(0, abs=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("segment", [0, 18])
@pytest.mark.parametrize("excess, printed", [(0.051, False), (0.049, True)])
def test_guard_of_5_pct_on_one_segment_at_1v2(tmp_path, segment, excess, printed):
    # A slope of excess / 0.8 V leaves the segment exact at 0.4 V and that much high at 1.2 V.
    figures = figures_of(tmp_path, **{f"slope_{segment}": excess / 0.8})
    if printed:
        assert figures["shift_pct"] == pytest.approx(100 * excess, rel=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("leak, printed", [("51n", False), ("49n", True)])
def test_leakage_into_ioutp_counts_against_the_1_ua_segment(tmp_path, leak, printed):
    # With segment 18 alone on IOUTP, segment 2's off side adds its leak to that segment's 1 uA.
    figures = figures_of(tmp_path, leakp_2=leak)
    assert (figures != {}) == printed


@pytest.mark.parametrize("sweep", [0, 1])
def test_a_sweep_that_fails_leaves_no_figures(tmp_path, sweep):
    # The first sweep in the deck's text is the one of each segment alone, the second the full scale.
    text = DECK.read_text()
    assert text.count("dc vout ") == 2
    index = -1
    for _ in range(sweep + 1):
        index = text.index("dc vout ", index + 1)
    broken = text[:index] + "dc vmissing " + text[index + len("dc vout "):]
    figures, output = run_deck(tmp_path, deck=broken, finished=False)
    assert figures == {}
    assert "vmissing" in output
