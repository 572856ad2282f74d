import math

import pytest

from support import CASES, ROOT, printed_figures, run_deck_text

BENCHES = ROOT / "benches"


def run_deck(bench, standins, parameters, tmp_path):
    """The bench's deck with stand-ins for its cells, run by ngspice."""
    return run_deck_text((BENCHES / bench).read_text(), [CASES / "benches" / standin for standin in standins], parameters, tmp_path)


def run_bench(bench, standins, parameters, tmp_path):
    """What the bench printed, run on stand-ins for its cells."""
    result = run_deck(bench, standins, parameters, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed_figures(result.stdout)


SEGMENT = dict(on_current="16u", positive_slope=0, negative_slope=0, positive_leak=0, negative_leak=0)
BIAS = dict(vbn_final=0.6, vbc_final=0.8, source_voltage=0.2, bias_current="8u")


def unit_cell(tmp_path, **changes):
    parameters = dict(SEGMENT, **BIAS)
    parameters.update(changes)
    return run_bench("unit_cell_default.sp", ["unit_cell_standin.sp", "mirror_standin.sp"], parameters, tmp_path)


def cc_array(tmp_path, **changes):
    parameters = dict(first_limit=1, first_leak=0, error1=0, error2=0, error3=0, error4=0)
    parameters.update(changes)
    return run_bench("cc_array.sp", ["cc_array_standin.sp"], parameters, tmp_path)


def mirror(tmp_path, **changes):
    parameters = dict(SEGMENT, **BIAS)
    parameters.update(changes)
    return run_bench("mirror_default.sp", ["unit_cell_standin.sp", "mirror_standin.sp"], parameters, tmp_path)


def mirror_range(tmp_path, **changes):
    parameters = dict(BIAS)
    parameters.update(changes)
    return run_bench(CASES / "benches" / "mirror_range.sp", ["mirror_standin.sp"], parameters, tmp_path)


def mirror_startup(tmp_path, **changes):
    parameters = dict(SEGMENT, vbn_final=0.6, vbc_final=0.8, vbn_tau="1u", vbc_tau="2u", delay="2u")
    parameters.update(changes)
    return run_bench("mirror_startup_default.sp", ["unit_cell_standin.sp", "mirror_startup_standin.sp"], parameters, tmp_path)


@pytest.mark.parametrize("positive, negative", [(0.0012, 0.0013), (0.0013, 0.0012)])
def test_shift_is_the_worse_side(positive, negative, tmp_path):
    # A slope of 0.13 % a volt over 0.8 V is a shift of 0.104 %, just past the 0.098 % row.
    figures = unit_cell(tmp_path, positive_slope=positive, negative_slope=negative)
    assert figures["positive_shift_pct"] == pytest.approx(80 * positive, rel=1e-3)
    assert figures["negative_shift_pct"] == pytest.approx(80 * negative, rel=1e-3)
    assert figures["shift_pct"] == pytest.approx(0.104, rel=1e-3)


@pytest.mark.parametrize("positive, negative", [("30p", "2n"), ("2n", "30p")])
def test_off_current_is_the_worse_side(positive, negative, tmp_path):
    figures = unit_cell(tmp_path, positive_leak=positive, negative_leak=negative)
    assert figures["off_pa"] == pytest.approx(2000, rel=1e-3)


def test_unit_cell_prints_nothing_when_a_segment_misses_the_reference(tmp_path):
    figures = unit_cell(tmp_path, on_current="10u")
    assert "shift_pct" not in figures and "off_pa" not in figures


# The benches' 5 % guards are met at 4.9 % and missed at 5.1 %, 0.98 and 1.02 times the limit.

@pytest.mark.parametrize("on_current, printed", [("15.184u", False), ("15.216u", True), ("16.816u", False), ("16.784u", True)])
def test_unit_cell_guard_of_5_pct_on_both_cells(on_current, printed, tmp_path):
    figures = unit_cell(tmp_path, on_current=on_current)
    if printed:
        assert figures["reference_ua"] == pytest.approx(16, rel=1e-6)
        assert figures["shift_pct"] == pytest.approx(0, abs=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("cell, leak", [("positive", "negative_leak"), ("negative", "positive_leak")])
@pytest.mark.parametrize("excess, printed", [(0.051, False), (0.049, True)])
def test_unit_cell_guard_of_5_pct_on_the_off_side(cell, leak, excess, printed, tmp_path):
    # The cell that steers to IOUTP is off on its IOUTN side, so it leaks the stand-in's negative_leak.
    # A leak of 0.816 uA adds 5.1 % to the cell's 16 uA.
    figures = unit_cell(tmp_path, **{leak: f"{16 * excess:.4f}u"})
    if printed:
        assert figures["off_pa"] == pytest.approx(16e6 * excess, rel=1e-6)
        assert figures[f"{cell}_off_pa"] == pytest.approx(16e6 * excess, rel=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("side", ["positive", "negative"])
@pytest.mark.parametrize("excess, printed", [(0.051, False), (0.049, True)])
def test_unit_cell_guard_of_5_pct_at_1v2(side, excess, printed, tmp_path):
    # A slope of excess / 0.8 V leaves the cell exact at 0.4 V and that much high at 1.2 V.
    figures = unit_cell(tmp_path, **{f"{side}_slope": excess / 0.8})
    if printed:
        assert figures[f"{side}_shift_pct"] == pytest.approx(100 * excess, rel=1e-6)
        assert figures["shift_pct"] == pytest.approx(100 * excess, rel=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("errors, worst", [
    ((0.5, -0.7, 0.2), 0.7),
    ((-0.7, 0.5, 0.2), 0.7),
    ((0.2, 0.5, -0.7), 0.7),
    ((0.1, -0.05, 0.099), 0.1),
])
def test_ratio_is_the_largest_segment_error(errors, worst, tmp_path):
    figures = cc_array(tmp_path, error2=errors[0], error3=errors[1], error4=errors[2])
    assert figures["ratio_pct"] == pytest.approx(worst, rel=1e-3)
    assert figures["unit_error_pct"] == pytest.approx(errors[2], rel=1e-3)


def test_unit_error_keeps_its_sign_against_segment_one(tmp_path):
    # Segment 1 2 % high sets a unit 2 % high, so a true 1-unit segment reads 1/1.02 - 1 low.
    figures = cc_array(tmp_path, error1=2)
    assert figures["unit_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-3)


def test_cc_array_prints_nothing_when_segment_one_misses_8_ua(tmp_path):
    figures = cc_array(tmp_path, first_limit="4u")
    assert "ratio_pct" not in figures and "unit_error_pct" not in figures


@pytest.mark.parametrize("drain_offset, printed", [(0.0102, False), (0.0098, True), (-0.0102, False), (-0.0098, True)])
def test_cc_array_drain_guard_of_10_mv(drain_offset, printed, tmp_path):
    # What segment 1 does not take of the 8 uA flows into the 1 GOhm shunt, so D1 sits at 1 GOhm x the shortfall.
    # A shortfall of 0.2602 nA puts D1 10.2 mV above 0.25 V with the gate railed at 1.8 V, and a segment 1
    # that leaks 8 uA less 0.2398 nA at a gate of 0 puts it 10.2 mV below. The guard's 1 % on the current
    # never decides alone, because a shortfall of 1 % would put D1 80 V up.
    shortfall = (0.25 + drain_offset) / 1e9
    changes = {"first_limit": f"{8e-6 - shortfall:.10e}"} if drain_offset > 0 else {"first_leak": f"{8e-6 - shortfall:.10e}"}
    figures = cc_array(tmp_path, **changes)
    if not printed:
        assert figures == {}
    elif drain_offset > 0:
        assert figures["gate_v"] == pytest.approx(1.8, abs=1e-9)
        assert figures["ratio_pct"] == pytest.approx(100 * (3 * 8e-6 / (8e-6 - shortfall) - 1), rel=1e-6)
    else:
        assert figures["gate_v"] == pytest.approx(0, abs=1e-9)
        assert figures["ratio_pct"] == pytest.approx(100, rel=1e-6)
        assert figures["unit_error_pct"] == pytest.approx(-100, rel=1e-6)


@pytest.mark.parametrize("on_current, error", [("16.085u", 0.53125), ("15.915u", 0.53125), ("16u", 0)])
def test_copy_error_is_the_segment_against_iref(on_current, error, tmp_path):
    # The segment of 16 units against IREF of 16 uA: 85 nA either way is 0.53 %, just past the 0.5 % row.
    figures = mirror(tmp_path, on_current=on_current)
    assert figures["copy_pct"] == pytest.approx(error, rel=1e-3, abs=1e-6)


def test_bias_current_leaves_iref_out(tmp_path):
    figures = mirror(tmp_path, bias_current="12.1u")
    assert figures["bias_ua"] == pytest.approx(12.1, rel=1e-3)


@pytest.mark.parametrize("source_voltage", [0.18, 0.2])
def test_source_headroom_is_in_thermal_voltages(source_voltage, tmp_path):
    # kT/q at 27 C is 25.866 mV, so 0.18 V is 6.96 thermal voltages, just under the row's 7.
    figures = mirror(tmp_path, source_voltage=source_voltage)
    assert figures["source_ut"] == pytest.approx(source_voltage / (8.617333e-5 * 300.15), rel=1e-4)
    assert figures["source_v"] == pytest.approx(source_voltage, rel=1e-6)


def reads_late_by_at_most_a_step(figure, expected):
    # The bench times the first step of at most 0.5 us after the last one outside the band.
    assert expected <= figure <= expected + 0.5


@pytest.mark.parametrize("vbn_tau, vbc_tau, slowest", [("1u", "2u", "vbc"), ("2u", "1u", "vbn")])
def test_startup_is_the_slowest_of_the_bias(vbn_tau, vbc_tau, slowest, tmp_path):
    # An exponential stays within 0.5 % of its final value ln(200) time constants after it starts.
    figures = mirror_startup(tmp_path, vbn_tau=vbn_tau, vbc_tau=vbc_tau)
    expected = 2 + 2 * math.log(200)
    reads_late_by_at_most_a_step(figures[f"{slowest}_time_us"], expected)
    assert figures["startup_us"] == figures[f"{slowest}_time_us"]


@pytest.mark.parametrize("delay, expected", [("11.2u", 24.45), ("12u", 25.25)])
def test_startup_counts_from_the_ramp(delay, expected, tmp_path):
    # Delayed by 11.2 us, a 2.5 us time constant reads 11.2 + 13.25 = 24.45 us; 0.8 us later is past the 25 us row.
    figures = mirror_startup(tmp_path, delay=delay, vbc_tau="2.5u")
    reads_late_by_at_most_a_step(figures["startup_us"], expected)


def test_startup_is_timed_against_the_value_at_the_end(tmp_path):
    # With a 15 us time constant VBC is still 0.15 % short at 100 us, and the band is 0.5 % of that value.
    figures = mirror_startup(tmp_path, vbc_tau="15u")
    end = 1 - math.exp(-98 / 15)
    expected = 2 + 15 * -math.log(1 - (1 - 0.005) * end)
    reads_late_by_at_most_a_step(figures["startup_us"], expected)


def test_startup_prints_nothing_when_the_segment_misses_iref(tmp_path):
    figures = mirror_startup(tmp_path, on_current="12u")
    assert "startup_us" not in figures


@pytest.mark.parametrize("on_current, printed", [("15.184u", False), ("15.216u", True), ("16.816u", False), ("16.784u", True)])
def test_startup_guard_of_5_pct_on_the_segment(on_current, printed, tmp_path):
    # The segment ends 5.1 % or 4.9 % off IREF of 16 uA, either way.
    figures = mirror_startup(tmp_path, on_current=on_current)
    if printed:
        assert figures["segment_ua"] == pytest.approx(float(on_current[:-1]), rel=1e-6)
        assert figures["reference_ua"] == pytest.approx(16, rel=1e-6)
        reads_late_by_at_most_a_step(figures["startup_us"], 2 + 2 * math.log(200))
    else:
        assert figures == {}


@pytest.mark.parametrize("vbn, headroom", [(0.6, 1.2), (1.61, 0.19), (2.0, -0.2)])
def test_loop_headroom_is_the_supply_less_vbn(vbn, headroom, tmp_path):
    # 1.61 V is 0.19 V under the supply, just past the range row's 0.2 V; 2 V is VBN pushed past the supply by an open loop.
    figures = mirror_range(tmp_path, vbn_final=vbn)
    assert figures["vbn_headroom_v"] == pytest.approx(headroom, abs=1e-6)


HEADS = {f"{quantity}_{weight}": value for weight in (16, 8, 4, 2, 1) for quantity, value in (("ns", 0.2), ("slope", 0), ("leak", 0))}


def heads(tmp_path, **changes):
    parameters = dict(HEADS, **BIAS, on_share=1)
    parameters.update(changes)
    return run_bench("head.sp", ["head_standin.sp", "mirror_standin.sp"], parameters, tmp_path)


@pytest.mark.parametrize("first, second", [(0.0012, 0.0013), (0.0013, 0.0012)])
def test_head_shift_is_the_worst_head(first, second, tmp_path):
    # A slope of 0.13 % a volt over 0.8 V is a shift of 0.104 %, just past the 0.098 % row.
    figures = heads(tmp_path, slope_16=first, slope_1=second)
    assert figures["shift_pct_16"] == pytest.approx(80 * first, rel=1e-3)
    assert figures["shift_pct_1"] == pytest.approx(80 * second, rel=1e-3)
    assert figures["shift_pct"] == pytest.approx(0.104, rel=1e-3)


@pytest.mark.parametrize("first, second", [("30p", "990p"), ("990p", "30p")])
def test_head_off_current_is_the_worst_head(first, second, tmp_path):
    # 990 pA is just past the 980 pA row.
    figures = heads(tmp_path, leak_8=first, leak_2=second)
    assert figures["off_pa"] == pytest.approx(990, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.149, 0.21), (0.21, 0.149)])
def test_head_source_drain_is_the_lowest_head(first, second, tmp_path):
    # 0.149 V is just past the 0.15 V row.
    figures = heads(tmp_path, ns_4=first, ns_1=second)
    assert figures["ns_headroom_v"] == pytest.approx(0.149, abs=1e-6)


def test_heads_take_vbc_from_the_mirror(tmp_path):
    figures = heads(tmp_path, vbc_final=0.847)
    assert figures["vbc_v"] == pytest.approx(0.847, abs=1e-6)


def test_heads_print_nothing_when_a_head_misses_its_sink(tmp_path):
    figures = heads(tmp_path, on_share=0.9)
    assert figures == {}


@pytest.mark.parametrize("on_share, printed", [(0.949, False), (0.951, True), (1.051, False), (1.049, True)])
def test_head_guard_of_5_pct_on_every_head(on_share, printed, tmp_path):
    figures = heads(tmp_path, on_share=on_share)
    if printed:
        assert figures["shift_pct"] == pytest.approx(0, abs=1e-6)
        assert figures["vbc_v"] == pytest.approx(0.8, abs=1e-6)
    else:
        assert figures == {}


@pytest.mark.parametrize("weight", [16, 8, 4, 2, 1])
@pytest.mark.parametrize("excess, printed", [(0.051, False), (0.049, True)])
def test_head_guard_of_5_pct_on_one_head_at_1v2(weight, excess, printed, tmp_path):
    # A slope of excess / 0.8 V leaves the head exact at 0.4 V and that much high at 1.2 V.
    figures = heads(tmp_path, **{f"slope_{weight}": excess / 0.8})
    if printed:
        assert figures[f"shift_pct_{weight}"] == pytest.approx(100 * excess, rel=1e-6)
        assert figures["shift_pct"] == pytest.approx(100 * excess, rel=1e-6)
    else:
        assert figures == {}


LOGIC = dict(data_delay="10p", clock_delay="10p")


def logic_parameters(changes=None, **globals_):
    """Stand-in parameters where every drive is 100 ps late unless changes says otherwise."""
    parameters = dict(LOGIC, **globals_)
    for segment in range(19):
        parameters.update({f"delay_p{segment}": "100p", f"delay_n{segment}": "100p", f"offset{segment}": 0, f"invert{segment}": 0})
    parameters.update(changes or {})
    return parameters


def logic_row(tmp_path, changes=None, **globals_):
    return run_bench("logic_row.sp", ["logic_row_standin.sp"], logic_parameters(changes, **globals_), tmp_path)


def test_static_error_is_a_drive_on_the_wrong_rail(tmp_path):
    figures = logic_row(tmp_path, {"invert7": 1})
    assert figures["static_error_v"] == pytest.approx(1.8, rel=1e-3)


def test_static_error_just_past_its_row(tmp_path):
    # A binary drive 0.19 V off its rail is just past the row's 0.18 V.
    figures = logic_row(tmp_path, {"offset17": 0.19})
    assert figures["static_error_v"] == pytest.approx(0.19, rel=1e-3)


@pytest.mark.parametrize("early, late", [("delay_p3", "delay_p12"), ("delay_p12", "delay_p3"), ("delay_n14", "delay_n15")])
def test_skew_is_the_spread_of_one_side_in_either_order(early, late, tmp_path):
    # Drives 89 ps and 150 ps late are 61 ps apart, just past the 60 ps row.
    figures = logic_row(tmp_path, {early: "89p", late: "150p"})
    assert figures["skew_ps"] == pytest.approx(61, abs=3)
    assert figures["skew_ps"] > 60


def test_setup_is_the_code_path_less_the_clock_path(tmp_path):
    # With the code 1.05 ns late at the latches and the clock 10 ps, the setup is just past 1 ns.
    figures = logic_row(tmp_path, data_delay="1.05n")
    assert figures["setup_ps"] == pytest.approx(1040, abs=15)
    assert figures["setup_ps"] > 1000


def test_hold_is_the_clock_path_less_the_code_path(tmp_path):
    # The latches close 1.05 ns after CLK falls and the code is 10 ps late, so the hold is about 1.04 ns.
    figures = logic_row(tmp_path, clock_delay="1.05n")
    assert figures["hold_ps"] == pytest.approx(1040, abs=15)
    assert figures["hold_ps"] > 1000


def test_a_drive_that_never_switches_fails_its_measure(tmp_path):
    # signoff voids a run whose measure fails, so no skew is judged.
    result = run_deck("logic_row.sp", ["logic_row_standin.sp"], logic_parameters({"delay_p5": "10n"}), tmp_path)
    output = result.stdout + result.stderr
    assert "meas tran crossing when v(swp5)" in output and "failed" in output
