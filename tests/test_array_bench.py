import pytest

from embra.benches import array as bench
from embra.benches.runner import NoFigures
from embra.blocks import csdac8_array
from embra.model import ModelError
from support import CASES

RAW = CASES / "array_bench" / "t1_high.raw"
SOURCES = ("VSS__label0xt1", "VSS__label0xt2", "VSS__label0xt3", "VSS")


def netlist(path, units=bench.ARRAY_UNITS, extra=""):
    """csdac8_array as Magic writes it, ports in another order: the units' sources on three inner nodes and on VSS itself."""
    ports = ["VSS", "VBN"] + [bench.csdac8.drain_net(label) for label in bench.LINES][::-1]
    lines = ["* csdac8_array, extracted by Magic", f".subckt csdac8_array {' '.join(ports)}"]
    for index in range(units):
        source = SOURCES[index % len(SOURCES)]
        lines.append(f"X{index} NT1__label3xt{index} VBN__label2xt{index} {source} VSS__label0xt20 sky130_fd_pr__nfet_01v8 w=6.13 l=4.6")
    lines.append("X9000 VSS__label0xt376 VSS__label0xt374 VSS__label0xt375 VSS__label0xt344 sky130_fd_pr__nfet_01v8")
    lines.append("+ ad=1.7777 pd=12.84 as=0 ps=0 w=6.13 l=4.6")
    lines.append("Rw0 VSS VSS__label0xt1 12.5")
    lines += [extra, ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_figures(tmp_path, raw=RAW):
    return bench.figures_of_run(raw, bench.read_array(netlist(tmp_path / "array.spice")), 1.8)


def exact_currents(**changes):
    """Every segment's and the reference's nominal current in A, 1 uA a unit, with changes in uA by label."""
    currents = {label: 1e-6 * csdac8_array.UNITS[label] for label in bench.LINES}
    for label, change in changes.items():
        currents[label] += 1e-6 * change
    return currents


# Figures

def test_figures_of_t1_one_percent_high_against_a_hand_calculation(tmp_path):
    # T1 carries 16.16 uA and every other segment exactly its n uA, so the 19 add up to 255.16 uA and
    # u = 255.16 / 255 uA.
    #
    # Segment error: T1 is 16.16 / (16 u) - 1 = 257.55 / 255.16 - 1 = 2.39 / 255.16, and every other
    # segment n / (n u) - 1 = -0.16 / 255.16.
    #
    # T1 is the eighth thermometer segment to turn on, at code 128. IOUTP carries I(c) = c uA below 128
    # and c + 0.16 uA from 128 on, and the end-point LSB is 255.16 / 255 uA. INL(c) = I(c) / LSB - c:
    #   code 127: 127 * 255 / 255.16 - 127 = -0.16 * 127 / 255.16 = -20.32 / 255.16, the lowest below 128
    #   code 128: 128.16 * 255 / 255.16 - 128 = (32680.8 - 32660.48) / 255.16 = 20.32 / 255.16, the highest
    #             from 128 on, where INL falls by 0.16 / 255.16 a code to 0 at code 255.
    # DNL: the step into code 128 is 1.16 uA, 1.16 * 255 / 255.16 - 1 = 40.64 / 255.16, and every other
    # step is 1 uA, 255 / 255.16 - 1 = -0.16 / 255.16.
    # IOUTN read against 255 - c is -INL of IOUTP at 255 - c, so it has the same worst values.
    #
    # Reference error: u against IREF / 16 = 1 uA is 0.16 / 255. The three inner source nodes sit at
    # 0.12, 0.31 and 0.05 mV.
    assert csdac8_array.switching_order(csdac8_array.array_map()).index("T1") == 7

    found, reader = run_figures(tmp_path)
    assert found["segment_error_pct"] == pytest.approx(100 * 2.39 / 255.16, rel=1e-9)
    assert found["inl_lsb"] == pytest.approx(20.32 / 255.16, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(40.64 / 255.16, rel=1e-9)
    assert found["reference_error_pct"] == pytest.approx(100 * 0.16 / 255, rel=1e-9)
    assert found["vss_drop_mv"] == pytest.approx(0.31, rel=1e-9)

    # The same values to four places, as a reader checks them.
    assert [round(found[name], 4) for name in ("segment_error_pct", "inl_lsb", "dnl_lsb", "reference_error_pct")] == [0.9367, 0.0796, 0.1593, 0.0627]
    assert reader["t1_ua"] == pytest.approx(16.16) and reader["r_ua"] == pytest.approx(16.0)
    assert reader["unit_ua"] == pytest.approx(255.16 / 255) and reader["nr_v"] == pytest.approx(0.2)
    assert reader["unit_sources"] == bench.ARRAY_UNITS


@pytest.mark.parametrize("t3_error, b2_error", [(0.02, -0.04), (-0.04, 0.02)])
def test_segment_error_takes_the_larger_in_either_order(t3_error, b2_error):
    # T5 takes up the difference, so the sum stays 255 uA and u is 1 uA. Its error, 1.5 % or 3.75 %, stays below 4 %.
    change = 16 * t3_error + 2 * b2_error
    currents = exact_currents(T3=16 * t3_error, B2=2 * b2_error, T5=-change)
    found = bench.figures(currents, {"VSS": 0.0}, 0.6, 1.8)
    assert found["segment_error_pct"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_vss_drop_takes_the_highest_node_in_either_order(first, second):
    found = bench.figures(exact_currents(), {"a": first, "b": second, "VSS": 0.0}, 0.6, 1.8)
    assert found["vss_drop_mv"] == pytest.approx(0.5, rel=1e-9)


def test_schematic_sources_on_vss_give_no_drop():
    array = bench.Array(bench.PORTS, ("VSS",) * bench.ARRAY_UNITS)
    found, _ = bench.figures_of_run(RAW, array, 1.8)
    assert found["vss_drop_mv"] == 0.0


@pytest.mark.parametrize("vbn, biased", [(0.0, False), (1e-3, True), (1.799, True), (1.8, False)])
def test_vbn_must_lie_between_the_rails(vbn, biased):
    if biased:
        assert bench.figures(exact_currents(), {"VSS": 0.0}, vbn, 1.8)["inl_lsb"] == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(NoFigures, match="VBN sits at"):
            bench.figures(exact_currents(), {"VSS": 0.0}, vbn, 1.8)


@pytest.mark.parametrize("current, biased", [(-1e-12, False), (0.0, False), (1e-12, True)])
def test_a_dead_segment_leaves_no_figures(current, biased):
    # Just above zero, B1 is all but 100 % low against its 1 uA.
    currents = exact_currents()
    currents["B1"] = current
    if biased:
        assert bench.figures(currents, {"VSS": 0.0}, 0.6, 1.8)["segment_error_pct"] == pytest.approx(100, rel=1e-5)
    else:
        with pytest.raises(NoFigures, match="segment B1 carries"):
            bench.figures(currents, {"VSS": 0.0}, 0.6, 1.8)


# Raw file

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such raw file"):
        run_figures(tmp_path, tmp_path / "array_op.raw")


def test_missing_current_fails(tmp_path):
    raw = tmp_path / "array_op.raw"
    raw.write_text(RAW.read_text().replace("i(vsense_t5)", "i(vsense_x5)"))
    with pytest.raises(ModelError, match=r"no i\(vsense_t5\), the current of T5"):
        run_figures(tmp_path, raw)


def test_missing_source_node_fails(tmp_path):
    raw = tmp_path / "array_op.raw"
    raw.write_text(RAW.read_text().replace("v(xarray.vss__label0xt2)", "v(xarray.vss__label0xt9)"))
    with pytest.raises(ModelError, match=r"no v\(xarray.vss__label0xt2\)"):
        run_figures(tmp_path, raw)


GARBLES = {
    "truncated": (lambda text: text[: text.rindex("\t")], "26 values for 27 variables"),
    "one value more": (lambda text: text + "\t1.0e-03\n", "28 values for 27 variables"),
    "not a number": (lambda text: text.replace("1.616000000000000e-05", "1.616000000000000e-0x"), "is '1.616000000000000e-0x', not a number"),
    "nan": (lambda text: text.replace("1.616000000000000e-05", "nan"), "i\\(vsense_t1\\) is nan"),
    "transient": (lambda text: text.replace("Operating Point", "Transient Analysis"), "where the bench writes an operating point"),
    "complex": (lambda text: text.replace("Flags: real", "Flags: complex"), "where an operating point is real"),
    "two points": (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "2 points"),
    "no variables": (lambda text: text.replace("Variables:\n", "Vectors:\n"), "no 'Variables:' line"),
    "variable lost": (lambda text: text.replace("\t3\ti(vsense_t3)\tcurrent\n", ""), "variable 3 is not"),
    "empty": (lambda text: "", "no 'Variables:' line"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_raw_file_fails(tmp_path, garble):
    change, message = GARBLES[garble]
    raw = tmp_path / "array_op.raw"
    raw.write_text(change(RAW.read_text()))
    with pytest.raises(ModelError, match=message):
        run_figures(tmp_path, raw)


# Netlist

def test_netlist_gives_ports_and_unit_sources(tmp_path):
    array = bench.read_array(netlist(tmp_path / "array.spice"))
    assert array.ports[:2] == ("VSS", "VBN") and sorted(array.ports) == sorted(bench.PORTS)
    assert len(array.sources) == bench.ARRAY_UNITS and set(array.sources) == set(SOURCES)


@pytest.mark.parametrize("units, whole", [(0, False), (270, False), (271, True), (272, False), (542, True)])
def test_unit_count_must_be_a_whole_multiple_of_271(tmp_path, units, whole):
    path = netlist(tmp_path / "array.spice", units)
    if whole:
        assert len(bench.read_array(path).sources) == units
    else:
        with pytest.raises(ModelError, match=f"{units} devices of csdac8_array have their gate on VBN"):
            bench.read_array(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError, match="no such netlist"):
        bench.read_array(tmp_path / "array.spice")


@pytest.mark.parametrize("extra, message", [
    ("Xsub NT1 VBN VSS unit_source", "Xsub is not a transistor"),
    ("X9001 NT1 VBN VSS VSS sky130_fd_pr__res_generic_po w=1 l=1", "X9001 is not a transistor"),
])
def test_an_instance_that_is_no_transistor_fails(tmp_path, extra, message):
    with pytest.raises(ModelError, match=message):
        bench.read_array(netlist(tmp_path / "array.spice", extra=extra))


def test_wrong_ports_fail(tmp_path):
    path = netlist(tmp_path / "array.spice")
    path.write_text(path.read_text().replace(" NB1 ", " NB0 "))
    with pytest.raises(ModelError, match="where the bench needs"):
        bench.read_array(path)


# Deck and command line

def test_deck_holds_every_line_at_nr_in_the_netlist_port_order(tmp_path):
    array = bench.read_array(netlist(tmp_path / "array.spice"))
    lines = bench.deck("header.spice", "array.spice", "bias.spice", array.ports)
    assert "xarray 0 vbn nr nb1 nb2 nb4 nb8 nt15" in "\n".join(lines)
    for label in bench.SEGMENTS:
        line = bench.csdac8.drain_net(label).lower()
        assert f"ehold_{label.lower()} hold_{label.lower()} 0 nr 0 1" in lines
        assert f"vsense_{label.lower()} hold_{label.lower()} {line} 0" in lines


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run's folder and files as signoff sets them, with a bias schematic in a build folder of its own."""
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    bias = tmp_path / "build" / "spice" / "csdac8_bias.spice"
    bias.parent.mkdir(parents=True)
    bias.write_text(".subckt csdac8_bias VBN VBC NR VSS VDD\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path / "array.spice")))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


@pytest.mark.parametrize("program", ["true", "false"])
def test_a_run_that_writes_no_operating_point_fails(signoff_run, capsys, program):
    # An old raw file in the folder must not stand in for the run.
    (signoff_run / "run" / bench.RAW).write_text(RAW.read_text())
    assert bench.main(["--build", str(signoff_run / "build")], program=program) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "simulation failed" in captured.err


def test_missing_netlist_fails_before_the_run(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_run / "missing.spice"))
    assert bench.main(["--build", str(signoff_run / "build")], program="true") == 2
    assert "no such netlist" in capsys.readouterr().err


def test_missing_bias_schematic_fails(signoff_run, capsys):
    assert bench.main(["--build", str(signoff_run / "elsewhere")], program="true") == 2
    assert "no such bias schematic" in capsys.readouterr().err
