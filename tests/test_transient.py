import math
import os
import subprocess
import sys

import numpy as np
import pytest

from embra.benches import runner, startup, step
from embra.benches.runner import NoFigures, NotSteered
from embra.model import ModelError
from support import ROOT

VDD = 1.8
LSB = 1e-6
TAU_NS = 2.0
EDGE_NS = 0.1

# The bench's nominal schedule in ns: CLK falls, D changes, CLK rises, and the run ends.
FALLS = (5.0, 65.0, 125.0, 185.0)
CHANGES = (10.0, 70.0, 130.0, 190.0)
RISES = (20.0, 80.0, 140.0, 200.0)
END = 305.0
LOADED = (255, 0, 127, 128)


def edge(times, at, low, high):
    """A linear edge of EDGE_NS from low to high, centred on at."""
    return low + (high - low) * np.clip((times - at) / EDGE_NS + 0.5, 0.0, 1.0)


def lagged(times, steps, tau, delay):
    """A first-order lag, of time constant tau, of steps (moment, size) each delayed by delay."""
    values = np.zeros_like(times)
    for moment, size in steps:
        late = np.clip(times - moment - delay, 0.0, None)
        values += size * (1.0 - np.exp(-late / tau)) * (times > moment + delay)
    return values


def step_times(rises, end):
    """Samples 0.5 ns apart, 10 ps apart for 60 ns after the last rising edge, and at the corners of every edge."""
    coarse = np.arange(0.0, end, 0.5)
    fine = np.arange(rises[-1], min(rises[-1] + 60.0, end), 0.01)
    corners = [at + offset for at in FALLS + CHANGES + rises for offset in (-EDGE_NS / 2, 0.0, EDGE_NS / 2)]
    times = np.unique(np.round(np.concatenate([coarse, fine, corners, [end]]), 6))
    return times[times <= end]


def step_file(path, tau=TAU_NS, tau_n=None, delay=0.0, delay_n=None, lsb=LSB, last_step=(1.0, 1.0), rises=RISES,
              changes=CHANGES, end=END, kick=None):
    """A step bench's file. last_step sets the IOUTP and IOUTN steps of the last edge in LSB, and kick = (hold, side, LSB)
    adds a bump to one output half way through one hold."""
    times = step_times(rises, end)
    clock = np.full_like(times, VDD)
    for fall, rise in zip(FALLS, rises):
        clock = np.minimum(clock, np.maximum(edge(times, fall, VDD, 0.0), edge(times, rise, 0.0, VDD)))
    data = np.zeros_like(times)
    for change, code in zip(changes, LOADED):
        data = edge(times, change, data, VDD * (code & 1))

    codes = (0,) + LOADED
    steps_p = [(rise, new - old) for rise, old, new in zip(rises, codes[:-1], codes[1:])]
    steps_p[-1] = (rises[-1], last_step[0])
    steps_n = [(rise, -size) for rise, size in steps_p[:-1]] + [(rises[-1], -last_step[1])]
    ioutp = lsb * lagged(times, steps_p, tau, delay)
    ioutn = lsb * (255 + lagged(times, steps_n, tau if tau_n is None else tau_n, delay if delay_n is None else delay_n))

    if kick is not None:
        hold, side, size = kick
        middle = (changes[hold - 1] + rises[hold - 1]) / 2
        bump = lsb * size * np.clip(1.0 - np.abs(times - middle) / 5.0, 0.0, None)
        if side == "ioutp":
            ioutp = ioutp + bump
        else:
            ioutn = ioutn - bump

    write(path, ("time", "clk", "d0", "ioutp", "ioutn"), [1e-9 * times, clock, data, ioutp, ioutn])
    return path


def write(path, names, columns):
    rows = "".join(" " + " ".join(f"{value: .12e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows)


def settle(tau):
    return tau * math.log(2)


def glitch(tau):
    return tau * (1 - math.log(2)) / 2


# Step bench

def test_step_of_one_lsb_settles_in_tau_ln_2(tmp_path):
    figures = step.figures(step_file(tmp_path / "step.txt"))
    assert figures["settle_ns"] == pytest.approx(settle(TAU_NS), abs=2e-3)
    assert figures["glitch_lsb_ns"] == pytest.approx(glitch(TAU_NS), abs=2e-3)


def test_delayed_response_counts_from_the_clock_edge(tmp_path):
    # For the 5 ns of delay the output is a whole LSB out, 0.5 LSB past the band.
    figures = step.figures(step_file(tmp_path / "step.txt", delay=5.0))
    assert figures["settle_ns"] == pytest.approx(5.0 + settle(TAU_NS), abs=2e-3)
    assert figures["glitch_lsb_ns"] == pytest.approx(0.5 * 5.0 + glitch(TAU_NS), abs=2e-3)


def test_shifted_edge_is_found_from_the_waveform(tmp_path):
    rises = RISES[:-1] + (RISES[-1] + 13.0,)
    figures = step.figures(step_file(tmp_path / "step.txt", rises=rises, end=END + 13.0))
    assert figures["settle_ns"] == pytest.approx(settle(TAU_NS), abs=2e-3)
    assert figures["glitch_lsb_ns"] == pytest.approx(glitch(TAU_NS), abs=2e-3)


@pytest.mark.parametrize("tau_p, tau_n", [(3.0, 2.5), (2.5, 3.0)])
def test_step_takes_the_slower_output(tmp_path, tau_p, tau_n):
    figures = step.figures(step_file(tmp_path / "step.txt", tau=tau_p, tau_n=tau_n))
    assert figures["settle_ns"] == pytest.approx(settle(3.0), abs=2e-3)
    assert figures["glitch_lsb_ns"] == pytest.approx(glitch(3.0), abs=2e-3)


@pytest.mark.parametrize("delay_p, delay_n", [(4.0, 0.0), (0.0, 4.0)])
def test_step_takes_the_later_output(tmp_path, delay_p, delay_n):
    figures = step.figures(step_file(tmp_path / "step.txt", delay=delay_p, delay_n=delay_n))
    assert figures["settle_ns"] == pytest.approx(4.0 + settle(TAU_NS), abs=2e-3)


@pytest.mark.parametrize("size, printed", [(0.49, True), (0.51, False)])
@pytest.mark.parametrize("hold", [1, 2, 3, 4])
@pytest.mark.parametrize("side", ["ioutp", "ioutn"])
def test_hold_limit_of_half_an_lsb(tmp_path, hold, side, size, printed):
    path = step_file(tmp_path / "step.txt", kick=(hold, side, size))
    if printed:
        assert step.figures(path)["settle_ns"] == pytest.approx(settle(TAU_NS), abs=2e-3)
    else:
        with pytest.raises(NoFigures, match=rf"hold {hold} \(code {(0, 255, 0, 127)[hold - 1]} held while D goes to {LOADED[hold - 1]}\): {side.upper()} moves 0\.51 LSB"):
            step.figures(path)


@pytest.mark.parametrize("full_scale_ua, printed", [(199.8, False), (201.0, True)])
def test_step_full_scale_limit_of_200_ua(tmp_path, full_scale_ua, printed):
    path = step_file(tmp_path / "step.txt", lsb=1e-6 * full_scale_ua / 255)
    if printed:
        assert step.figures(path)["settle_ns"] == pytest.approx(settle(TAU_NS), abs=2e-3)
    else:
        with pytest.raises(NotSteered, match="never reached the switches"):
            step.figures(path)


@pytest.mark.parametrize("size, printed", [(0.49, False), (0.51, True)])
@pytest.mark.parametrize("side", ["ioutp", "ioutn"])
def test_step_guard_of_half_an_lsb(tmp_path, side, size, printed):
    last_step = (size, 1.0) if side == "ioutp" else (1.0, size)
    path = step_file(tmp_path / "step.txt", last_step=last_step)
    if printed:
        assert step.figures(path)["settle_ns"] >= 0
    else:
        with pytest.raises(NoFigures, match=rf"{side.upper()} moves 0\.49 LSB (up|down) .*code 128 never loaded"):
            step.figures(path)


def test_step_the_wrong_way_is_no_step(tmp_path):
    with pytest.raises(NoFigures, match="IOUTP moves -1 LSB up"):
        step.figures(step_file(tmp_path / "step.txt", last_step=(-1.0, 1.0)))


@pytest.mark.parametrize("end, failed", [(RISES[-1] + 99.0, True), (RISES[-1] + 100.5, False)])
def test_step_file_must_run_100_ns_past_the_last_edge(tmp_path, end, failed):
    path = step_file(tmp_path / "step.txt", end=end)
    if failed:
        with pytest.raises(ModelError, match=r"step\.txt: the file ends 99 ns after the last rising CLK edge"):
            step.figures(path)
    else:
        assert step.figures(path)["settle_ns"] == pytest.approx(settle(TAU_NS), abs=2e-3)


def test_three_d_changes_fail(tmp_path):
    path = step_file(tmp_path / "step.txt")
    lines = path.read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) < 160e-9]
    path.write_text("\n".join(lines[:1] + cut) + "\n")
    with pytest.raises(ModelError, match=r"step\.txt: D\[0\] changes 3 times, where the bench changes it 4 times"):
        step.figures(path)


def test_d_change_while_clk_is_high_fails(tmp_path):
    changes = CHANGES[:2] + (RISES[2] + 5.0, CHANGES[3])
    with pytest.raises(ModelError, match="D change 3 at 145 ns comes while CLK is high"):
        step.figures(step_file(tmp_path / "step.txt", changes=changes))


def test_missing_rising_edge_fails(tmp_path):
    # The third rise moved past the fourth D change leaves the third change without its own edge.
    rises = RISES[:2] + (CHANGES[3] + 5.0, RISES[3])
    with pytest.raises(ModelError, match="no rising CLK edge after D change 3"):
        step.figures(step_file(tmp_path / "step.txt", rises=rises))


# Start-up bench

def startup_file(path, tau=5.0, start=0.0, full_scale=255e-6, end=100.0, bump=None):
    """A start-up bench's file, in us: IOUTP rises from start to full_scale with time constant tau. bump = (moment, LSB)."""
    times = np.unique(np.concatenate([np.arange(0.0, end, 0.01), [end]]))
    late = np.clip(times - start, 0.0, None)
    ioutp = full_scale * (1.0 - np.exp(-late / tau))
    if bump is not None:
        moment, size = bump
        ioutp = ioutp + size * full_scale / 255 * np.clip(1.0 - np.abs(times - moment) / 0.5, 0.0, None)
    write(path, ("time", "ioutp", "ioutn"), [1e-6 * times, ioutp, full_scale - ioutp])
    return path


def test_startup_settles_in_tau_ln_510(tmp_path):
    # Half an LSB is 1 / 510 of the full scale.
    figures = startup.figures(startup_file(tmp_path / "startup.txt"))
    assert figures["fs_time_us"] == pytest.approx(5.0 * math.log(510), abs=1e-4)


def test_startup_counts_from_time_zero(tmp_path):
    figures = startup.figures(startup_file(tmp_path / "startup.txt", start=3.0))
    assert figures["fs_time_us"] == pytest.approx(3.0 + 5.0 * math.log(510), abs=1e-4)


def test_startup_counts_a_late_excursion(tmp_path):
    figures = startup.figures(startup_file(tmp_path / "startup.txt", bump=(60.0, 2.0)))
    assert figures["fs_time_us"] == pytest.approx(60.0 + 0.5 * 0.75, abs=1e-3)


@pytest.mark.parametrize("size, printed", [(0.49, True), (0.51, False)])
def test_startup_moving_in_the_last_25_us(tmp_path, size, printed):
    path = startup_file(tmp_path / "startup.txt", bump=(80.0, size))
    if printed:
        assert startup.figures(path)["fs_time_us"] == pytest.approx(5.0 * math.log(510), abs=1e-4)
    else:
        with pytest.raises(NoFigures, match=r"IOUTP never settles: it lies 0\.51 LSB from its final value at 80 us"):
            startup.figures(path)


def test_startup_that_has_not_settled_by_the_end(tmp_path):
    with pytest.raises(NoFigures, match="never settles"):
        startup.figures(startup_file(tmp_path / "startup.txt", tau=20.0))


@pytest.mark.parametrize("full_scale_ua, printed", [(199.8, False), (201.0, True)])
def test_startup_full_scale_limit_of_200_ua(tmp_path, full_scale_ua, printed):
    path = startup_file(tmp_path / "startup.txt", full_scale=1e-6 * full_scale_ua)
    if printed:
        assert startup.figures(path)["fs_time_us"] == pytest.approx(5.0 * math.log(510), abs=1e-4)
    else:
        with pytest.raises(NotSteered, match="under 200 uA"):
            startup.figures(path)


@pytest.mark.parametrize("end, failed", [(99.9, True), (100.0 - 1e-7, False)])
def test_startup_file_must_reach_100_us(tmp_path, end, failed):
    path = startup_file(tmp_path / "startup.txt", end=end)
    if failed:
        with pytest.raises(ModelError, match=r"startup\.txt: the file ends at 99\.9 us, where the bench runs to 100 us"):
            startup.figures(path)
    else:
        assert startup.figures(path)["fs_time_us"] == pytest.approx(5.0 * math.log(510), abs=1e-4)


# Written waveforms

HEADER = " time ioutp ioutn\n"


@pytest.mark.parametrize("text, message", [
    ("", r"bad\.txt: empty"),
    (HEADER, r"bad\.txt: 0 rows of waveforms, where a time column needs at least 2"),
    (HEADER + " 0 1e-6 2e-6\n", r"bad\.txt: 1 rows of waveforms"),
    (" time ioutp\n 0 1e-6\n 1e-9 1e-6\n", r"bad\.txt, line 1: columns 'time ioutp', where the bench writes 'time ioutp ioutn'"),
    (" 0 1e-6 2e-6\n 1e-9 1e-6 2e-6\n", r"bad\.txt, line 1: columns 'no header'"),
    (HEADER + " 0 1e-6 2e-6\n 1e-9 1e-0x 2e-6\n", r"bad\.txt, line 3: '1e-0x' is not a number"),
    (HEADER + " 0 1e-6 2e-6\n 1e-9 nan 2e-6\n", r"bad\.txt, line 3: 'nan' is not a finite number"),
    (HEADER + " 0 1e-6 2e-6\n 1e-9 1e-6\n", r"bad\.txt, line 3: 2 columns where the header has 3"),
    (HEADER + " 0 1e-6 2e-6\n 2e-9 1e-6 2e-6\n 2e-9 1e-6 2e-6\n", r"bad\.txt, line 4: time 2e-9 s does not follow"),
    (HEADER + " 0 1e-6 2e-6\n 2e-9 1e-6 2e-6\n 1e-9 1e-6 2e-6\n", r"bad\.txt, line 4: time 1e-9 s does not follow"),
    (HEADER + " 0 1e-6 2e-6\n\n 2e-9 1e-6 2e-6\n", r"bad\.txt, line 3: a blank line between rows"),
])
def test_short_or_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        runner.read_waveforms(path, ("time", "ioutp", "ioutn"))


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ModelError, match=r"absent\.txt: no such waveform file"):
        step.figures(tmp_path / "absent.txt")


# Post script

def post(folder, bench, *arguments):
    return subprocess.run(
        [sys.executable, "-m", f"embra.benches.{bench}", *arguments], cwd=folder, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder)),
    )


def test_post_prints_the_step_figures_from_signoff_dir(tmp_path):
    step_file(tmp_path / "step.txt")
    result = post(tmp_path, "step")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["settle_ns", "glitch_lsb_ns"]


def test_post_prints_the_startup_figure_of_a_named_file(tmp_path):
    startup_file(tmp_path / "other.txt")
    result = post(tmp_path, "startup", str(tmp_path / "other.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"fs_time_us = {5.0 * math.log(510):.6g}\n"


def test_post_prints_nothing_for_an_untrusted_figure(tmp_path):
    step_file(tmp_path / "step.txt", kick=(2, "ioutn", 0.51))
    result = post(tmp_path, "step")
    assert result.returncode == 0 and result.stdout == ""
    assert result.stderr.startswith("embra.benches.step: no figures: hold 2")


def test_post_fails_without_its_file(tmp_path):
    result = post(tmp_path, "startup")
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == f"embra.benches.startup: error: {tmp_path / 'startup.txt'}: no such waveform file\n"


def test_post_fails_on_a_garbled_file(tmp_path):
    path = step_file(tmp_path / "step.txt")
    lines = path.read_text().splitlines()
    lines[41] = lines[41].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path, "step")
    assert result.returncode == 2
    assert f"{path}, line 42: " in result.stderr and "is not a number" in result.stderr


@pytest.mark.parametrize("bench", ["step", "startup"])
def test_post_refuses_two_files(tmp_path, bench):
    result = post(tmp_path, bench, "a.txt", "b.txt")
    assert result.returncode == 2
    assert result.stderr == f"usage: python3 -m embra.benches.{bench} [FILE]\n"


# Default file without SIGNOFF_DIR

STALE = {"step": (step, step_file), "startup": (startup, startup_file)}


@pytest.mark.parametrize("bench", sorted(STALE))
def test_post_reads_a_named_stale_file_without_signoff_dir(bench, tmp_path, monkeypatch, capsys):
    module, write_file = STALE[bench]
    write_file(tmp_path / f"{bench}.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert module.main([f"{bench}.txt"]) == 0
    assert " = " in capsys.readouterr().out


def test_post_command_without_signoff_dir_fails(tmp_path):
    step_file(tmp_path / "step.txt")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "embra.benches.step"], cwd=tmp_path, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=120, env=dict(environment, PYTHONPATH=str(ROOT)),
    )
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == "embra.benches.step: error: SIGNOFF_DIR is not set and no file is given for step\n"
