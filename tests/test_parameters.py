import pytest

from support import CASES, ROOT, run_embra

BAD = CASES / "params" / "bad"


def files_under(folder):
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


@pytest.mark.parametrize("case, words", [
    ("w_under_least.toml", ["switch.w", "0.41", "least width 0.42"]),
    ("l_under_least.toml", ["switch.l", "0.14", "least length 0.15"]),
    ("l_over_most.toml", ["unit.l", "20.01", "over 20.0 um", "nfet_01v8"]),
    ("mirror_branch_l_over_most.toml", ["mirror.branch.l", "20.01", "over 20.0 um", "nfet_01v8"]),
    ("unknown_key.toml", ["unknown key", "unit.mult"]),
    ("fractional_units.toml", ["units", "2.5", "whole number"]),
    ("segment_counts.toml", ["segment 2", "2 units in the map", "counts says 1"]),
    ("garbled.toml", ["not valid TOML"]),
    ("nokit.toml", ["kit 'nokit'", "not on this machine"]),
    ("w_nan.toml", ["unit.w", "nan", "not a positive length"]),
    ("l_inf.toml", ["switch.l", "inf", "not a positive length"]),
    ("mirror_pfet_w_under_least.toml", ["mirror.pfet.w", "0.41", "least width 0.42", "pfet_01v8"]),
    ("mirror_pfet_l_under_least.toml", ["mirror.pfet.l", "0.14", "least length 0.15", "pfet_01v8"]),
    ("mirror_branch_w_under_least.toml", ["mirror.branch.w", "0.41", "least width 0.42", "nfet_01v8"]),
    ("mirror_decoupling_l_under_least.toml", ["mirror.decoupling.l", "0.14", "least length 0.15", "nfet_01v8"]),
    ("mirror_branch_l_off_grid.toml", ["mirror.branch.l", "10.005", "multiple of 10 nm"]),
    ("mirror_decoupling_w_nan.toml", ["mirror.decoupling.w", "nan", "not a positive length"]),
    ("mirror_pfet_w_negative.toml", ["mirror.pfet.w", "-2.0", "not a positive length"]),
    ("mirror_pfet_fingers_zero.toml", ["mirror.pfet.fingers", "0", "under 1"]),
    ("mirror_pfet_unknown_key.toml", ["unknown key", "mirror.pfet.mult"]),
    ("mirror_pfet_not_table.toml", ["pfet", "must be a table"]),
    ("mirror_branch_missing.toml", ["cell 'mirror'", "missing key 'branch'"]),
    ("mirror_rows_uneven.toml", ["16 reference units", "3 equal rows"]),
    ("mirror_reference_zero.toml", ["reference", "0", "under 1"]),
    ("mirror_copy_fractional.toml", ["copy", "2.5", "whole number"]),
    ("mirror_width_negative.toml", ["mirror.width", "-20.0", "not a positive length"]),
    ("mirror_width_zero.toml", ["mirror.width", "0.0", "not a positive length"]),
    ("mirror_width_nan.toml", ["mirror.width", "nan", "not a positive length"]),
    ("mirror_width_text.toml", ["mirror.width", "'wide'", "not a positive length"]),
    ("mirror_width_off_grid.toml", ["mirror.width", "100.002", "off the 5 nm grid"]),
    ("mirror_width_under_least.toml", ["mirror.width = 25.635 um", "under 25.64 um", "widest row"]),
    ("logic_pitch_under_least.toml", ["cell 'logic_row'", "pitch 6.9 um is under 7.36 um", "widest column", "dlxbp_1"]),
    ("logic_pitch_over_most.toml", ["cell 'logic_row'", "pitch 19.78 um is over 19.32 um", "within 10.0 um of a tap"]),
    ("logic_pitch_off_site.toml", ["cell 'logic_row'", "pitch 8.0 um", "whole number of 0.46 um sites"]),
    ("head_sources_text.toml", ["cell 'head_4'.sources", "'no'", "not true or false"]),
    ("head_rows.toml", ["cell 'head_4'", "rows must be left out with sources = false"]),
    ("block_logic_missing.toml", ["block", "missing key 'logic'"]),
    ("block_unknown_key.toml", ["unknown key", "block.mult"]),
    ("block_kind_unknown.toml", ["block.kind", "'nokind'", "not one of csdac8"]),
    ("block_array_shape.toml", ["block.array = [17, 16]", "16 rows of 17 units", "must be [16, 17]"]),
    ("block_dummy_rings_zero.toml", ["block.dummy_rings", "0", "under 1"]),
    ("block_bias_not_mirror.toml", ["block.bias", "'cc_array'", "not the name of a mirror cell"]),
    ("block_logic_not_logic_row.toml", ["block.logic", "'mirror'", "not the name of a logic_row cell"]),
    ("block_name_of_cell.toml", ["block.name", "'mirror'", "also the name of a cell"]),
    ("block_head_4_missing.toml", ["block", "no head", "sources = false", "of 4 units"]),
])
def test_bad_parameters_stop_with_one_message(case, words, tmp_path):
    stops_with_one_message(BAD / case, words, tmp_path / "out")


def test_missing_parameter_file_stops(tmp_path):
    stops_with_one_message(tmp_path / "absent.toml", ["absent.toml", "no such parameter file"], tmp_path / "out")


def stops_with_one_message(path, words, out):
    result = run_embra("build", path, "--out", out, "--no-magic")
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("embra: error: ")
    for word in words:
        assert word in lines[0]
    assert files_under(out) == []


def test_least_width_and_length_pass(tmp_path):
    result = run_embra("build", CASES / "params" / "least_size.toml", "--out", tmp_path / "out", "--no-magic")
    assert result.returncode == 0, result.stderr
    assert "w=0.42 l=0.15" in (tmp_path / "out" / "spice" / "unit_cell.spice").read_text()


def test_mirror_least_width_and_length_pass(tmp_path):
    result = run_embra("build", CASES / "params" / "mirror_least.toml", "--out", tmp_path / "out", "--no-magic")
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "out" / "spice" / "mirror.spice").read_text()
    assert "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in netlist
    assert "VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in netlist


def test_block_writes_its_views(tmp_path):
    out = tmp_path / "out"
    result = run_embra("build", ROOT / "params" / "csdac8.toml", "--out", out, "--no-magic")
    assert result.returncode == 0, result.stderr
    for name in ("spice/embra_csdac8.spice", "spice/csdac8_array.spice", "spice/csdac8_bias.spice", "xschem/embra_csdac8.sym"):
        assert (out / name).is_file(), name

    block = (out / "spice" / "embra_csdac8.spice").read_text().splitlines()
    ports = [line.split()[2:] for line in block if line.startswith(".subckt embra_csdac8 ")]
    assert ports == ["D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] CLK IREF IOUTP IOUTN VDDA VDDD VSS".split()]

    # 16 rows of 17 units, and 70 dummies in the one ring around them.
    array = (out / "spice" / "csdac8_array.spice").read_text().splitlines()
    assert sum(line.startswith("XM") for line in array) == 16 * 17 + 70
    assert not [line for line in array if " m=" in line]


def test_block_part_with_the_name_of_a_cell_writes_nothing(tmp_path):
    # A cell named csdac8_bias would be written over by the block's bias.
    text = (ROOT / "params" / "csdac8.toml").read_text().replace('name = "logic_row"', 'name = "csdac8_bias"').replace('logic = "logic_row"', 'logic = "csdac8_bias"')
    changed = tmp_path / "clash.toml"
    changed.write_text(text)
    out = tmp_path / "out"
    result = run_embra("build", changed, "--out", out, "--no-magic")
    assert result.returncode == 2
    assert "the block's subcircuit csdac8_bias has the name of a cell of the set" in result.stderr
    assert not out.exists()


def test_block_bias_takes_its_reference_units_from_the_array(tmp_path):
    out = tmp_path / "out"
    result = run_embra("build", ROOT / "params" / "csdac8.toml", "--out", out, "--no-magic")
    assert result.returncode == 0, result.stderr

    # The mirror's 16 reference units sit in the array on NR, and the bias keeps the cascode above them.
    bias = [line.split() for line in (out / "spice" / "csdac8_bias.spice").read_text().splitlines() if line.startswith("XM")]
    array = [line.split() for line in (out / "spice" / "csdac8_array.spice").read_text().splitlines() if line.startswith("XM")]
    assert not [words for words in bias if words[1:4] == ["NR", "VBN", "VSS"]]
    assert len([words for words in bias if words[1:4] == ["VBN", "VBC", "NR"]]) == 16
    assert len([words for words in array if words[1:4] == ["NR", "VBN", "VSS"]]) == 16
