import math
import os
import re
import subprocess
import sys

import pytest

from embra import model
from embra.benches import dc, runner, step
from support import CASES, ROOT, load_script, run_embra

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SCHEMATICS = ROOT / "xschem" / "benches"
STANDIN = CASES / "benches" / "csdac8_standin.sp"
TRANSIENT_STANDIN = CASES / "benches" / "csdac8_transient_standin.sp"
STANDARD_CELLS = CASES / "benches" / "standard_cells_standin.sp"
BENCH_NAMES = ("dc_short", "dc_release", "mc", "step", "compliance", "startup")
# The dc bench's two forms share one post script, told the form on its command line.
POSTS = {"dc_short": ("dc", "--form", "short"), "dc_release": ("dc", "--form", "release")}
DC_FORMS = ("dc_short", "dc_release")

IDEAL = {"gate": 1, "extra_current": 0, "extra_code": 77, "bias_current": "8u", "logic_current": "0.5u"}
IDEAL.update({f"thermometer_{segment}": 0 for segment in range(1, 16)})
IDEAL.update({f"share_{segment}": 1 for segment in range(1, 16)})
IDEAL.update({f"binary_{weight}": 0 for weight in (8, 4, 2, 1)})
IDEAL.update({f"compliance_{side}_{segment}": 0 for side in "pn" for segment in range(1, 16)})

TRANSIENT = {"tau": "2n", "delay": 0, "transparent": 0, "lsb": "1u", "startup": 0, "start_tau": "5u", "wander": 0}


def load_generator():
    return load_script(SCHEMATICS / "generate.py", "generate")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """The DAC set built without Magic, and every bench schematic netlisted by xschem against its symbol."""
    folder = tmp_path_factory.mktemp("dac_benches")
    result = run_embra("build", str(ROOT / "params" / "csdac8.toml"), "--out", str(folder / "build"), "--no-magic")
    assert result.returncode == 0, result.stderr

    # xschem writes no netlist unless HOME holds a .xschem folder.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "benches"
    out.mkdir()
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
    library = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{folder / 'build' / 'xschem'}"
    for name in BENCH_NAMES:
        subprocess.run(
            ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", library, "-o", str(out), str(SCHEMATICS / f"{name}.sch")],
            cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, stdin=subprocess.DEVNULL, timeout=120,
        )
        assert (out / f"{name}.spice").is_file(), name
    return {"symbol": folder / "build" / "xschem" / "embra_csdac8.sym", **{name: out / f"{name}.spice" for name in BENCH_NAMES}}


def post(bench, folder, *arguments):
    """The bench's post script, which reads the deck's files from SIGNOFF_DIR."""
    module, *options = POSTS.get(bench, (bench,))
    return subprocess.run(
        [sys.executable, "-m", f"embra.benches.{module}", *options, *arguments], cwd=folder, capture_output=True,
        text=True, stdin=subprocess.DEVNULL, timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder)),
    )


def run_deck(decks, bench, tmp_path, parameters, includes):
    """The bench's netlisted deck on stand-ins, then its post script; what the script printed."""
    lines = ["* bench test", ".param vdd = 1.8"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    lines += [f".include {include}" for include in includes]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + decks[bench].read_text())
    simulation = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures, result


def run_dac(decks, bench, tmp_path, **changes):
    return run_deck(decks, bench, tmp_path, dict(IDEAL, **changes), [STANDIN])


def run_transient(decks, bench, tmp_path, **changes):
    return run_deck(decks, bench, tmp_path, dict(TRANSIENT, **changes), [TRANSIENT_STANDIN, STANDARD_CELLS])


# Schematics

def test_committed_schematics_are_the_generators(decks):
    generator = load_generator()
    pins = generator.pins(decks["symbol"].read_text())
    for name, bench in generator.BENCHES.items():
        assert (SCHEMATICS / f"{name}.sch").read_text() == bench(pins), name


def test_generator_sweeps_the_codes_that_the_scripts_read():
    generator = load_generator()
    assert generator.WEIGHT_CODES == model.WEIGHT_CODES
    assert generator.SHORT_FORM_CODES == dc.SHORT_FORM_CODES
    assert len(set(dc.SHORT_FORM_CODES)) == 44


def test_schematics_say_they_are_generated():
    for name in BENCH_NAMES:
        first = (SCHEMATICS / f"{name}.sch").read_text().splitlines()[0]
        assert "generated by xschem/benches/generate.py" in first


def test_decks_instantiate_the_dac_once_with_its_ports(decks):
    # The start-up bench ties D[7:0] and CLK to the ramping supply, so that code 255 is held.
    pins = {name: ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "clk"] for name in BENCH_NAMES}
    pins["startup"] = ["vdd"] * 9
    for name in BENCH_NAMES:
        text = decks[name].read_text()
        assert ".subckt embra_csdac8" not in text
        instances = [line.split() for line in text.splitlines() if line.startswith("xdac ")]
        assert instances == [["xdac", *pins[name], "iref", "ioutp", "ioutn", "vdda", "vddd", "0", "embra_csdac8"]], name


# dc bench

def test_dc_short_form_writes_the_weight_and_spot_codes(decks, tmp_path):
    run_dac(decks, "dc_short", tmp_path)
    rows = (tmp_path / "dc.txt").read_text().splitlines()[1:]
    weights = [0, 1, 2, 4, 8] + list(range(16, 241, 16)) + [255]
    spots = [16 * k - 1 for k in range(1, 16)] + [3, 5, 6, 9, 10, 12, 85, 170]
    assert [round(float(row.split()[0])) for row in rows] == sorted(weights + spots)


def test_dc_release_form_writes_every_code(decks, tmp_path):
    run_dac(decks, "dc_release", tmp_path)
    rows = (tmp_path / "dc.txt").read_text().splitlines()[1:]
    assert [round(float(row.split()[0])) for row in rows] == list(range(256))


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_segment_2_pct_low(decks, tmp_path, form):
    # Segment 8 turns on at code 128 with 15.68 uA, so I(255) = 254.68 uA and the LSB is 254.68 / 255 uA.
    # INL peaks at code 127, 127 x (255 / 254.68 - 1), and DNL at code 128, 0.68 x 255 / 254.68 - 1.
    # The supply is I(255), IREF of 16 uA, and the stand-in's 8 uA of bias and 0.5 uA of logic.
    figures, _ = run_dac(decks, form, tmp_path, thermometer_8=-0.02)
    assert figures["inl_lsb"] == pytest.approx(127 * (255 / 254.68 - 1), abs=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.68 * 255 / 254.68, abs=1e-5)
    assert figures["fs_error_pct"] == pytest.approx(100 * 0.32 / 255, abs=1e-5)
    assert figures["supply_ua"] == pytest.approx(279.18, abs=1e-3)
    assert figures["supply_excess_ua"] == pytest.approx(24.5, abs=1e-3)
    assert figures["model_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("form", DC_FORMS)
@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01)])
def test_dc_picks_the_worst_dnl_in_either_order(decks, tmp_path, form, first, second):
    # The 2 % low segment steps 0.68 uA where 1 LSB is 254.84 / 255 uA.
    figures, _ = run_dac(decks, form, tmp_path, thermometer_3=first, thermometer_12=second)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.68 * 255 / 254.84, abs=1e-5)


def test_dc_takes_ioutp_when_it_is_worse(decks, tmp_path):
    # IOUTP gains 0.4 uA at code 77 alone, a DNL of 0.4 either side. IOUTN's 1 % short share of
    # segment 5 steps 0.84 uA where 1 LSB is 254.84 / 255 uA, a DNL of 0.159.
    figures, _ = run_dac(decks, "dc_release", tmp_path, extra_current="0.4u", share_5=0.99)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-5)


def test_dc_short_form_takes_ioutp_when_it_is_worse(decks, tmp_path):
    # IOUTP gains 0.4 uA at code 1, so its weight of bit 0 is 1.4 uA and its modelled I(255) is
    # 255.4 uA. The carry from code 1 to 2 then steps 0.6 uA, a DNL of 1 - 0.6 x 255 / 255.4.
    # IOUTN's 1 % short share of segment 5 gives 0.159, as in the release form.
    figures, _ = run_dac(decks, "dc_short", tmp_path, extra_current="0.4u", extra_code=1, share_5=0.99)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.6 * 255 / 255.4, abs=1e-5)


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_takes_ioutn_when_it_is_worse(decks, tmp_path, form):
    # IOUTP gains 0.3 uA at code 85, a spot code that no weight uses. IOUTN's 2 % short share of
    # segment 5 steps 0.68 uA where 1 LSB is 254.68 / 255 uA. In the release form IOUTP's DNL is 0.3.
    figures, _ = run_dac(decks, form, tmp_path, extra_current="0.3u", extra_code=85, share_5=0.98)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.68 * 255 / 254.68, abs=1e-5)


def test_dc_model_error_of_a_code_that_no_weight_sees(decks, tmp_path):
    # Code 77 is not one of the 21 weight codes, so the model misses its extra 0.1 uA, 0.1 LSB.
    figures, _ = run_dac(decks, "dc_release", tmp_path, extra_current="0.1u")
    assert figures["model_error_lsb"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_model_error_just_past_its_row(decks, tmp_path, form):
    # 0.051 uA at spot code 85, where 1 LSB is 1 uA, is printed as it is, 0.051 LSB against the 0.05 LSB row.
    figures, _ = run_dac(decks, form, tmp_path, extra_current="0.051u", extra_code=85)
    assert figures["model_error_lsb"] == pytest.approx(0.051, abs=1e-6)


def test_dc_short_form_sees_no_code_outside_its_own(decks, tmp_path):
    # Code 77 is neither a weight nor a spot code, so the short form cannot see its extra current.
    figures, _ = run_dac(decks, "dc_short", tmp_path, extra_current="0.1u")
    assert figures["model_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_full_scale_error_of_a_high_segment(decks, tmp_path, form):
    figures, _ = run_dac(decks, form, tmp_path, thermometer_1=0.05)
    assert figures["fs_error_pct"] == pytest.approx(100 * 0.8 / 255, abs=1e-5)


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_prints_nothing_when_one_ioutn_side_is_tied_off(decks, tmp_path, form):
    figures, result = run_dac(decks, form, tmp_path, share_3=0)
    assert figures == {}
    assert "strays" in result.stderr


@pytest.mark.parametrize("form", DC_FORMS)
def test_dc_prints_nothing_when_the_latch_gates_are_held_low(decks, tmp_path, form):
    figures, result = run_dac(decks, form, tmp_path, gate=0)
    assert figures == {}
    assert "never reached the switches" in result.stderr


@pytest.mark.parametrize("form", DC_FORMS)
@pytest.mark.parametrize("share, printed", [(0.84, False), (0.845, True)])
def test_dc_steering_limit_of_1_pct(decks, tmp_path, form, share, printed):
    # A segment's IOUTN side short by 16 uA x (1 - share) against 255 uA: 1.004 % and 0.973 %.
    figures, _ = run_dac(decks, form, tmp_path, share_9=share)
    assert bool(figures) == printed


@pytest.mark.parametrize("form", DC_FORMS)
@pytest.mark.parametrize("error, printed", [(-0.23, False), (-0.225, True)])
def test_dc_full_scale_limit_of_200_ua(decks, tmp_path, form, error, printed):
    # Every thermometer segment low by the error: I(255) = 240 x (1 + error) + 15 uA, 199.8 and 201 uA.
    changes = {f"thermometer_{segment}": error for segment in range(1, 16)}
    figures, result = run_dac(decks, form, tmp_path, **changes)
    assert bool(figures) == printed
    if not printed:
        assert "I(255) is 199.8 uA, under 200 uA" in result.stderr


# mc bench

def test_mc_writes_the_21_weight_codes(decks, tmp_path):
    run_dac(decks, "mc", tmp_path)
    rows = (tmp_path / "mc.txt").read_text().splitlines()[1:]
    codes = [round(float(row.split()[0])) for row in rows]
    assert codes == [0, 1, 2, 4, 8] + list(range(16, 241, 16)) + [255]


def test_mc_segment_2_pct_low(decks, tmp_path):
    # The same hand values as the dc bench's, from the weights of 21 codes.
    figures, _ = run_dac(decks, "mc", tmp_path, thermometer_8=-0.02)
    assert figures["inl_lsb"] == pytest.approx(127 * (255 / 254.68 - 1), abs=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.68 * 255 / 254.68, abs=1e-5)


def test_mc_takes_ioutn_when_it_is_worse(decks, tmp_path):
    # IOUTP is ideal here, and IOUTN's weights carry the 2 % short share of segment 5.
    figures, _ = run_dac(decks, "mc", tmp_path, share_5=0.98)
    assert figures["dnl_lsb"] == pytest.approx(1 - 0.68 * 255 / 254.68, abs=1e-5)


def test_mc_prints_nothing_when_the_latch_gates_are_held_low(decks, tmp_path):
    figures, _ = run_dac(decks, "mc", tmp_path, gate=0)
    assert figures == {}


def test_mc_prints_nothing_when_one_ioutn_side_is_tied_off(decks, tmp_path):
    # IOUTN loses segment 3's 16 uA at code 0, 6.27 % of the 255 uA at code 255.
    figures, result = run_dac(decks, "mc", tmp_path, share_3=0)
    assert figures == {}
    assert "IOUTP + IOUTN at code 0 strays 6.27 % from its 255 uA at code 255" in result.stderr


@pytest.mark.parametrize("share, printed", [(0.84, False), (0.845, True)])
def test_mc_steering_limit_of_1_pct(decks, tmp_path, share, printed):
    # As in dc, segment 9's IOUTN side is short by 2.56 uA or 2.48 uA, 1.004 % or 0.973 % of 255 uA.
    # Where it prints, IOUTN steps from code 144 to 143 by 13.52 - 15 uA where 1 LSB is 252.52 / 255 uA.
    figures, result = run_dac(decks, "mc", tmp_path, share_9=share)
    if printed:
        assert figures["dnl_lsb"] == pytest.approx(1 + 1.48 * 255 / 252.52, abs=1e-5)
    else:
        assert figures == {}
        assert "IOUTP + IOUTN at code 0 strays 1 %" in result.stderr


@pytest.mark.parametrize("error, printed", [(-0.23, False), (-0.225, True)])
def test_mc_full_scale_limit_of_200_ua(decks, tmp_path, error, printed):
    # As in dc, I(255) = 240 x (1 + error) + 15 uA, 199.8 and 201 uA.
    # Where it prints, the carry from code 15 to 16 steps 12.4 - 15 uA where 1 LSB is 201 / 255 uA.
    changes = {f"thermometer_{segment}": error for segment in range(1, 16)}
    figures, result = run_dac(decks, "mc", tmp_path, **changes)
    if printed:
        assert figures["dnl_lsb"] == pytest.approx(1 + 2.6 * 255 / 201, abs=1e-5)
    else:
        assert figures == {}
        assert "I(255) is 199.8 uA, under 200 uA" in result.stderr


def test_mc_post_fails_on_a_code_outside_the_weight_codes(decks, tmp_path):
    run_dac(decks, "mc", tmp_path)
    written = tmp_path / "mc.txt"
    lines = written.read_text().splitlines()
    written.write_text("\n".join(lines + [lines[-1].replace("2.55000000e+02", "7.70000000e+01", 1)]) + "\n")
    result = post("mc", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "code 77 is not one of the 21 weight codes" in result.stderr


# step bench

def test_step_writes_the_bench_schedule(decks, tmp_path):
    # Times in ns at the DAC's pins, behind the stand-in buffers.
    run_transient(decks, "step", tmp_path)
    waveforms = runner.read_waveforms(tmp_path / "step.txt", step.STEP_COLUMNS)
    edges = step.schedule(waveforms)
    assert [1e9 * change for change in edges.changes] == pytest.approx([10, 70, 130, 190], abs=0.2)
    assert [1e9 * rise for rise in edges.rises] == pytest.approx([20, 80, 140, 200], abs=0.2)
    assert 1e9 * waveforms.time[-1] >= 1e9 * edges.rises[-1] + 100


def test_step_of_one_lsb_settles_in_tau_ln_2(decks, tmp_path):
    # A 1 LSB step through a 2 ns lag is out of half an LSB for 2 ln 2 ns, and its area out of
    # the band is 2 (1 - ln 2) / 2 LSB ns.
    figures, _ = run_transient(decks, "step", tmp_path)
    assert figures["settle_ns"] == pytest.approx(2 * math.log(2), abs=0.02)
    assert figures["glitch_lsb_ns"] == pytest.approx(2 * (1 - math.log(2)) / 2, abs=0.02)


def test_step_counts_from_the_clock_edge_with_a_late_response(decks, tmp_path):
    # For the 5 ns that the clock takes to reach the latch the output is a whole LSB out.
    figures, _ = run_transient(decks, "step", tmp_path, delay="5n")
    assert figures["settle_ns"] == pytest.approx(5 + 2 * math.log(2), abs=0.02)
    assert figures["glitch_lsb_ns"] == pytest.approx(0.5 * 5 + 2 * (1 - math.log(2)) / 2, abs=0.02)


def test_step_prints_nothing_when_the_latch_follows_d_while_clk_is_low(decks, tmp_path):
    figures, result = run_transient(decks, "step", tmp_path, transparent=1)
    assert figures == {}
    assert "hold 1 (code 0 held while D goes to 255)" in result.stderr


@pytest.mark.parametrize("lsb, printed", [("0.78353u", False), ("0.78824u", True)])
def test_step_full_scale_limit_of_200_ua(decks, tmp_path, lsb, printed):
    # 255 LSB of 199.8 and of 201 uA.
    figures, _ = run_transient(decks, "step", tmp_path, lsb=lsb)
    assert bool(figures) == printed


# compliance bench

def test_compliance_writes_the_21_weight_codes_at_each_voltage(decks, tmp_path):
    run_dac(decks, "compliance", tmp_path)
    for written in ("compliance_0v4.txt", "compliance_1v2.txt"):
        lines = (tmp_path / written).read_text().splitlines()
        assert lines[0].split() == ["code", "ioutp", "ioutn", "supply"]
        assert [round(float(row.split()[0])) for row in lines[1:]] == [0, 1, 2, 4, 8] + list(range(16, 241, 16)) + [255]


@pytest.mark.parametrize("side", ["p", "n"])
def test_compliance_of_one_segment_0p2_pct_high(decks, tmp_path, side):
    # 16 uA x 0.002 / 1 uA is 0.032 LSB of full scale.
    figures, _ = run_dac(decks, "compliance", tmp_path, **{f"compliance_{side}_5": 0.002})
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["fs_shift_lsb"] == pytest.approx(0.032, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.002, 0.001), (0.001, 0.002)])
def test_compliance_takes_the_worse_of_two_segments_on_either_output(decks, tmp_path, first, second):
    figures, _ = run_dac(decks, "compliance", tmp_path, compliance_p_3=first, compliance_n_12=second)
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["fs_shift_lsb"] == pytest.approx(0.032, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.002, 0.001), (0.001, 0.002)])
def test_compliance_takes_the_worse_of_two_segments_on_one_output(decks, tmp_path, first, second):
    # Both segments add to the full scale, 16 uA x 0.003.
    figures, _ = run_dac(decks, "compliance", tmp_path, compliance_n_3=first, compliance_n_12=second)
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["fs_shift_lsb"] == pytest.approx(0.048, abs=1e-5)


def test_compliance_prints_nothing_when_the_latch_gates_are_held_low(decks, tmp_path):
    figures, result = run_dac(decks, "compliance", tmp_path, gate=0)
    assert figures == {}
    assert "compliance_0v4.txt: I(255)" in result.stderr


# start-up bench

def test_startup_settles_in_start_tau_ln_510(decks, tmp_path):
    # Half an LSB is 1 / 510 of the full scale, which rises as 1 - exp(-t / 5 us).
    figures, _ = run_transient(decks, "startup", tmp_path, startup=1)
    assert figures["fs_time_us"] == pytest.approx(5 * math.log(510), abs=0.01)


@pytest.mark.parametrize("changes", [{"wander": "1u"}, {"start_tau": "20u"}], ids=["wander", "slow"])
def test_startup_prints_nothing_when_it_never_settles(decks, tmp_path, changes):
    figures, result = run_transient(decks, "startup", tmp_path, startup=1, **changes)
    assert figures == {}
    assert "never settles" in result.stderr


# post script inputs

@pytest.mark.parametrize("form", DC_FORMS)
def test_post_fails_without_its_file(tmp_path, form):
    result = post(form, tmp_path)
    assert result.returncode == 2
    assert "no such currents file" in result.stderr


def garble_row_41(lines):
    return lines[:40] + [lines[40].replace("e-05", "e-0x", 1)] + lines[41:]


def lose_code_99(lines):
    return lines[:100] + lines[101:]


def garble_row_9(lines):
    words = lines[8].split()
    return lines[:8] + [" ".join([words[0], words[1].replace("e", "x", 1), *words[2:]])] + lines[9:]


def lose_spot_code_85(lines):
    return [line for line in lines if not line.split()[0].startswith("8.50000000e+01")]


@pytest.mark.parametrize("form, change, message", [
    ("dc_release", garble_row_41, "line 41"),
    ("dc_release", lose_code_99, "without code 99"),
    ("dc_short", garble_row_9, "line 9"),
    ("dc_short", lose_spot_code_85, "without code 85"),
])
def test_post_fails_on_a_damaged_file(decks, tmp_path, form, change, message):
    run_dac(decks, form, tmp_path)
    written = tmp_path / "dc.txt"
    lines = written.read_text().splitlines()
    damaged = change(lines)
    assert damaged != lines
    written.write_text("\n".join(damaged) + "\n")
    result = post(form, tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("written, read", [("dc_short", "dc_release"), ("dc_release", "dc_short")])
def test_post_refuses_the_other_form(decks, tmp_path, written, read):
    run_dac(decks, written, tmp_path)
    result = post(read, tmp_path)
    assert result.returncode == 2 and result.stdout == ""


def test_post_fails_on_other_columns(tmp_path):
    (tmp_path / "dc.txt").write_text(" code ioutp ioutn\n" + "".join(f"{code} {code}e-6 {255 - code}e-6\n" for code in range(256)))
    result = post("dc_release", tmp_path)
    assert result.returncode == 2
    assert "columns" in result.stderr


def test_post_refuses_two_files(tmp_path):
    result = post("dc_release", tmp_path, "a.txt", "b.txt")
    assert result.returncode == 2
    assert result.stderr.startswith("usage: python3 -m embra.benches.dc")


@pytest.mark.parametrize("arguments", [["--form"], ["--form", "long"]])
def test_post_refuses_an_unknown_form(tmp_path, arguments):
    result = subprocess.run(
        [sys.executable, "-m", "embra.benches.dc", *arguments], cwd=tmp_path, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path)),
    )
    assert result.returncode == 2 and result.stdout == ""
