import numpy as np
import pytest

from embra import model
from embra.benches import compliance, dc, mc, runner, startup, step
from embra.benches.runner import NoFigures, NotSteered
from embra.model import IOUTN, IOUTP, ModelError

BENCHES = {"dc": dc, "mc": mc, "compliance": compliance, "step": step, "startup": startup}


# dc script

def sides(ioutp_scale=255.0, ioutn_scale=255.0):
    """Ideal IOUTP rising to ioutp_scale uA at code 255 and IOUTN falling from ioutn_scale uA at code 0, by code."""
    ramp = np.arange(256, dtype=float)
    return ramp * ioutp_scale / 255, (255 - ramp) * ioutn_scale / 255


def bench_file(path, ioutp, ioutn):
    """Currents in uA of all 256 codes written in A, under the dc bench's header with a supply of IOUTP + 24.5 uA."""
    rows = "".join(
        f" {code:.8e} {1e-6 * ioutp[code]:.12e} {1e-6 * ioutn[code]:.12e} {1e-6 * (ioutp[code] + 24.5):.12e}\n" for code in range(256)
    )
    path.write_text(" code ioutp ioutn supply\n" + rows)
    return path


@pytest.mark.parametrize("ioutp_extra, ioutn_extra", [(0.1, 0.3), (0.3, 0.1)])
def test_model_error_takes_the_worse_side_in_either_order(tmp_path, ioutp_extra, ioutn_extra):
    # Code 77 is not one of the 21 codes, so the model of either side misses what it carries there. The LSB is 1 uA.
    ioutp, ioutn = sides()
    ioutp[77] += ioutp_extra
    ioutn[77] += ioutn_extra
    figures = dc.figures(bench_file(tmp_path / "dc.txt", ioutp, ioutn), "release")
    assert figures["model_error_lsb"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("ioutp_error, ioutn_error", [(0.8, -0.4), (-0.4, 0.8), (-0.8, 0.4), (0.4, -0.8)])
def test_full_scale_error_takes_the_worse_output_in_either_order(tmp_path, ioutp_error, ioutn_error):
    # IOUTP at code 255 and IOUTN at code 0 against 255 uA: 0.8 uA is 0.3137 %.
    ioutp, ioutn = sides(255 + ioutp_error, 255 + ioutn_error)
    figures = dc.figures(bench_file(tmp_path / "dc.txt", ioutp, ioutn), "release")
    assert figures["fs_error_pct"] == pytest.approx(100 * 0.8 / 255, abs=1e-9)
    assert figures["fs_error_pct"] == pytest.approx(0.3137, abs=1e-4)


@pytest.mark.parametrize("side", [0, 1], ids=[IOUTP, IOUTN])
@pytest.mark.parametrize("loss, steered", [(2.601, False), (2.499, True)])
def test_steering_guard_of_1_pct_on_either_output(tmp_path, side, loss, steered):
    # 2.601 uA and 2.499 uA lost at code 100 are 1.02 % and 0.98 % of the 255 uA at code 255.
    currents = sides()
    currents[side][100] -= loss
    path = bench_file(tmp_path / "dc.txt", *currents)
    if steered:
        assert dc.figures(path, "release")["fs_error_pct"] == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(NotSteered, match=r"^IOUTP \+ IOUTN at code 100 strays 1\.02 % from its 255 uA at code 255$"):
            dc.figures(path, "release")


@pytest.mark.parametrize("ioutp_loss, ioutn_loss, code", [(2.601, 2.499, 100), (2.499, 2.601, 150)])
def test_steering_guard_finds_the_stray_on_either_output(tmp_path, ioutp_loss, ioutn_loss, code):
    ioutp, ioutn = sides()
    ioutp[100] -= ioutp_loss
    ioutn[150] -= ioutn_loss
    with pytest.raises(NotSteered, match=rf"^IOUTP \+ IOUTN at code {code} strays 1\.02 %"):
        dc.figures(bench_file(tmp_path / "dc.txt", ioutp, ioutn), "release")


@pytest.mark.parametrize("leak, steered", [(2.628, False), (2.524, True)])
def test_steering_total_takes_ioutn_at_code_255(tmp_path, leak, steered):
    # IOUTN's leak at code 255 raises the total that every code is held to: 2.628 / 257.628 is 1.02 %
    # and 2.524 / 257.524 is 0.98 %.
    ioutp, ioutn = sides()
    ioutn[255] += leak
    path = bench_file(tmp_path / "dc.txt", ioutp, ioutn)
    if steered:
        assert dc.figures(path, "release")["fs_error_pct"] == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(NotSteered, match=r"^IOUTP \+ IOUTN at code 0 strays 1\.02 % from its 257\.6 uA at code 255$"):
            dc.figures(path, "release")


@pytest.mark.parametrize("full_scale, steered", [(199.8, False), (200.2, True)])
def test_full_scale_guard_of_200_ua(tmp_path, full_scale, steered):
    path = bench_file(tmp_path / "dc.txt", *sides(full_scale, full_scale))
    if steered:
        assert dc.figures(path, "release")["fs_error_pct"] == pytest.approx(100 * 54.8 / 255, abs=1e-9)
    else:
        with pytest.raises(NotSteered, match=r"^I\(255\) is 199\.8 uA, under 200 uA"):
            dc.figures(path, "release")


def test_short_ioutn_full_scale_is_a_stray(tmp_path):
    # The 200 uA guard reads IOUTP at code 255 alone. IOUTN's 199.8 uA at code 0 is 21.6 % short of the total.
    path = bench_file(tmp_path / "dc.txt", *sides(255, 199.8))
    with pytest.raises(NotSteered, match=r"^IOUTP \+ IOUTN at code 0 strays 21\.6 % from its 255 uA"):
        dc.figures(path, "release")


# Compliance script

def shifted(changes=()):
    weights = model.ideal_weights()
    for index, fraction in changes:
        weights[index] *= 1 + fraction
    return weights


def compliance_file(path, weights_p, weights_n, codes=model.WEIGHT_CODES):
    """A compliance bench's file of the weight codes from segment weights in uA."""
    ioutp = 1e-6 * model.currents(weights_p, 0.0, IOUTP)
    ioutn = 1e-6 * model.currents(weights_n, 0.0, IOUTN)
    rows = "".join(f" {code:.8e} {ioutp[code]:.12e} {ioutn[code]:.12e} {24.5e-6:.12e}\n" for code in codes)
    path.write_text(" code ioutp ioutn supply\n" + rows)
    return path


def compliance_figures(tmp_path, high_p=(), high_n=(), low=None, high=None):
    """Figures of an ideal array at 0.4 V against one whose segments (index, fraction) are shifted at 1.2 V."""
    low_path = compliance_file(tmp_path / "compliance_0v4.txt", *(low or (shifted(), shifted())))
    high_path = compliance_file(tmp_path / "compliance_1v2.txt", *(high or (shifted(high_p), shifted(high_n))))
    return compliance.figures(low_path, high_path)


@pytest.mark.parametrize("side", [IOUTP, IOUTN])
def test_one_segment_0p2_pct_high_at_1v2(tmp_path, side):
    # 16 uA x 0.002 is 0.032 uA, 0.032 LSB of the 1 uA LSB.
    shifts = [(4, 0.002)]
    figures = compliance_figures(tmp_path, shifts if side == IOUTP else (), shifts if side == IOUTN else ())
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["fs_shift_lsb"] == pytest.approx(0.032, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.002, 0.001), (0.001, 0.002)])
@pytest.mark.parametrize("side", [IOUTP, IOUTN])
def test_worse_of_two_segments_on_one_output(tmp_path, side, first, second):
    shifts = [(2, first), (11, second)]
    figures = compliance_figures(tmp_path, shifts if side == IOUTP else (), shifts if side == IOUTN else ())
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["fs_shift_lsb"] == pytest.approx(0.048, abs=1e-6)


@pytest.mark.parametrize("on_ioutp, on_ioutn", [(0.002, 0.001), (0.001, 0.002)])
def test_worse_of_two_segments_on_both_outputs(tmp_path, on_ioutp, on_ioutn):
    figures = compliance_figures(tmp_path, [(2, on_ioutp)], [(11, on_ioutn)])
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["fs_shift_lsb"] == pytest.approx(0.032, abs=1e-6)


def test_binary_segment_shift_counts(tmp_path):
    # Binary segment 1 carries 1 uA, so 0.2 % of it is 0.002 LSB of full scale.
    figures = compliance_figures(tmp_path, [(18, 0.002)])
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["fs_shift_lsb"] == pytest.approx(0.002, abs=1e-6)


@pytest.mark.parametrize("on_ioutp, on_ioutn, expected", [(0.0005, 0.0002, 0.1275), (0.0002, 0.0005, 0.1275)])
def test_full_scale_shift_takes_the_worse_output(tmp_path, on_ioutp, on_ioutn, expected):
    every = range(model.SEGMENTS)
    figures = compliance_figures(tmp_path, [(index, on_ioutp) for index in every], [(index, on_ioutn) for index in every])
    assert figures["fs_shift_lsb"] == pytest.approx(expected, abs=1e-6)
    assert figures["segment_shift_pct"] == pytest.approx(0.05, abs=1e-6)


def test_full_scale_shift_down_counts_as_much_as_up(tmp_path):
    figures = compliance_figures(tmp_path, [(4, -0.002)])
    assert figures["fs_shift_lsb"] == pytest.approx(0.032, abs=1e-6)
    assert figures["segment_shift_pct"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("voltage", ["0v4", "1v2"])
@pytest.mark.parametrize("full_scale_ua, printed", [(199.8, False), (201.0, True)])
def test_compliance_full_scale_limit_of_200_ua(tmp_path, voltage, full_scale_ua, printed):
    scaled = (shifted() * full_scale_ua / 255,) * 2
    arguments = {"low": scaled} if voltage == "0v4" else {"high": scaled}
    if printed:
        assert compliance_figures(tmp_path, **arguments)["segment_shift_pct"] >= 0
    else:
        with pytest.raises(NotSteered, match=rf"compliance_{voltage}\.txt: I\(255\) is 199\.8 uA"):
            compliance_figures(tmp_path, **arguments)


def test_compliance_of_a_dead_segment_has_no_scale(tmp_path):
    dead = shifted([(2, -1.0)])
    with pytest.raises(NotSteered, match=r"thermometer segment 3 of IOUTP carries 0 uA at 0\.4 V"):
        compliance_figures(tmp_path, low=(dead, dead), high=(dead, dead))


def test_compliance_of_other_codes_fails(tmp_path):
    low = compliance_file(tmp_path / "compliance_0v4.txt", shifted(), shifted(), model.WEIGHT_CODES + (77,))
    high = compliance_file(tmp_path / "compliance_1v2.txt", shifted(), shifted())
    with pytest.raises(ModelError, match=r"compliance_0v4\.txt: code 77 is not one of the 21 weight codes"):
        compliance.figures(low, high)
    missing = compliance_file(tmp_path / "compliance_1v2.txt", shifted(), shifted(), model.WEIGHT_CODES[:-2] + (255,))
    with pytest.raises(ModelError, match=r"compliance_1v2\.txt, line 21: the rows end without code 240"):
        compliance.figures(compliance_file(tmp_path / "compliance_0v4.txt", shifted(), shifted()), missing)


def test_compliance_of_other_columns_fails(tmp_path):
    low = compliance_file(tmp_path / "compliance_0v4.txt", shifted(), shifted())
    high = tmp_path / "compliance_1v2.txt"
    high.write_text(low.read_text().replace("supply", "total"))
    with pytest.raises(ModelError, match=r"compliance_1v2\.txt: columns 'code ioutp ioutn total'"):
        compliance.figures(low, high)


def test_compliance_command_reads_both_files_from_signoff_dir(tmp_path, monkeypatch, capsys):
    compliance_file(tmp_path / "compliance_0v4.txt", shifted(), shifted())
    compliance_file(tmp_path / "compliance_1v2.txt", shifted([(4, 0.002)]), shifted())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compliance.main([]) == 0
    assert capsys.readouterr().out == "fs_shift_lsb = 0.032\nsegment_shift_pct = 0.2\n"


def test_compliance_command_takes_two_named_files(tmp_path, capsys):
    low = compliance_file(tmp_path / "low.txt", shifted(), shifted())
    high = compliance_file(tmp_path / "high.txt", shifted(), shifted([(4, 0.002)]))
    assert compliance.main([str(low), str(high)]) == 0
    assert capsys.readouterr().out == "fs_shift_lsb = 0.032\nsegment_shift_pct = 0.2\n"


def test_compliance_command_stops_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compliance.main([]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"embra.benches.compliance: error: {tmp_path / 'compliance_0v4.txt'}: no such currents file\n"


def test_compliance_command_prints_nothing_when_not_steered(tmp_path, capsys):
    low = compliance_file(tmp_path / "low.txt", shifted(), shifted())
    high = compliance_file(tmp_path / "high.txt", shifted() * 0.5, shifted() * 0.5)
    assert compliance.main([str(low), str(high)]) == 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"embra.benches.compliance: no figures: {high}: I(255) is 127.5 uA")


# Runner

STALE = {
    "dc": (dc.FILES, dc.SHORT_FORM_CODES),
    "mc": (mc.FILES, model.WEIGHT_CODES),
    "compliance": (compliance.FILES, model.WEIGHT_CODES),
}


def stale_files(folder, bench):
    names, codes = STALE[bench]
    return [str(compliance_file(folder / name, shifted(), shifted(), codes)) for name in names]


@pytest.mark.parametrize("bench", sorted(STALE))
def test_post_reads_the_named_stale_files(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert BENCHES[bench].main(stale_files(tmp_path, bench)) == 0
    assert " = " in capsys.readouterr().out


@pytest.mark.parametrize("signoff_dir", [None, ""])
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_post_without_signoff_dir_or_file_fails(bench, signoff_dir, tmp_path, monkeypatch, capsys):
    # An old run's files in the current folder must not be read in place of the bench's own.
    for name in BENCHES[bench].FILES:
        (tmp_path / name).write_text("")
    if signoff_dir is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", signoff_dir)
    monkeypatch.chdir(tmp_path)
    assert BENCHES[bench].main([]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"embra.benches.{bench}: error: SIGNOFF_DIR is not set and no file is given for {bench}\n"


@pytest.mark.parametrize("bench, arguments", [
    ("dc", ["one.txt", "two.txt"]),
    ("compliance", ["one.txt"]),
])
def test_post_refuses_other_arguments(bench, arguments, capsys):
    assert BENCHES[bench].main(arguments) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    usage = {"compliance": "[LOW HIGH]", "dc": "[--form short|release] [FILE]"}.get(bench, "[FILE]")
    assert printed.err == f"usage: python3 -m embra.benches.{bench} {usage}\n"


def test_missing_file_fails_with_one_message(tmp_path, capsys):
    absent = tmp_path / "absent.txt"
    assert dc.main([str(absent)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"embra.benches.dc: error: {absent}: no such currents file\n"


@pytest.mark.parametrize("reason", [NotSteered, NoFigures])
def test_no_figures_exits_0_and_prints_no_figure(reason, tmp_path, capsys):
    def untrusted(path):
        raise reason(f"{path} shows no figure")

    assert runner.run("dc", untrusted, dc.FILES, [str(tmp_path / "dc.txt")]) == 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"embra.benches.dc: no figures: {tmp_path / 'dc.txt'} shows no figure\n"


def test_figures_print_to_six_digits(tmp_path, capsys):
    def found(path):
        return {"inl_lsb": 0.123456789, "supply_ua": 279.5, "model_error_lsb": 1.9e-5}

    assert runner.run("dc", found, dc.FILES, [str(tmp_path / "dc.txt")]) == 0
    assert capsys.readouterr().out == "inl_lsb = 0.123457\nsupply_ua = 279.5\nmodel_error_lsb = 1.9e-05\n"
