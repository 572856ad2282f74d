import hashlib
import tomllib

import pytest

from support import CASES, PARAMETER_SETS, run_embra

DIGESTS = CASES / "views" / "unit_cell_digests.toml"


def built(params, tmp_path):
    out = tmp_path / "out"
    result = run_embra("build", params, "--out", out, "--no-magic")
    assert result.returncode == 0, result.stderr
    return out


def devices(spice_text):
    return [line.split() for line in spice_text.splitlines() if line.startswith("XM")]


def test_head_has_no_unit_source(tmp_path):
    text = (built(CASES / "params" / "head.toml", tmp_path) / "spice" / "head_2.spice").read_text()
    assert ".subckt head_2 IOUTP IOUTN NS VBC SWP SWN VSS VDD" in text
    assert "VBN" not in text
    cascode = [words for words in devices(text) if words[2] == "VBC"]
    switches = [words for words in devices(text) if words[2] in ("SWP", "SWN")]
    assert len(devices(text)) == len(cascode) + len(switches)

    # Two units of weight with two cascode fingers for each.
    assert len(cascode) == 4
    assert all(words[1:5] == ["NC", "VBC", "NS", "VSS"] and words[6:] == ["w=1", "l=0.5"] for words in cascode)
    assert sorted(words[1:4] for words in switches) == [["IOUTN", "SWN", "NC"], ["IOUTP", "SWP", "NC"]]


@pytest.mark.parametrize("weight", [16, 8, 4, 2, 1])
def test_dac_heads_have_their_weight_of_cascode_fingers(weight, tmp_path):
    text = (built(PARAMETER_SETS["csdac8"], tmp_path) / "spice" / f"head_{weight}.spice").read_text()
    cascode = [words for words in devices(text) if words[2] == "VBC"]
    assert len(cascode) == weight
    assert all(words[3] == "NS" and words[6:] == ["w=6.13", "l=3"] for words in cascode)
    assert len(devices(text)) == weight + 2


@pytest.mark.parametrize("name", ["default", "rebuild", "csdac8"])
def test_cells_with_sources_build_as_before(name, tmp_path):
    out = built(PARAMETER_SETS[name], tmp_path)
    with open(DIGESTS, "rb") as handle:
        digests = tomllib.load(handle)[name]
    for path, digest in digests.items():
        assert hashlib.sha256((out / path).read_bytes()).hexdigest() == digest, path


def test_sources_true_is_the_default(tmp_path):
    text = PARAMETER_SETS["default"].read_text()
    assert text.count('kind = "unit_cell"') == 1
    explicit = tmp_path / "explicit.toml"
    explicit.write_text(text.replace('kind = "unit_cell"', 'kind = "unit_cell"\nsources = true'))
    first = built(PARAMETER_SETS["default"], tmp_path / "absent")
    second = built(explicit, tmp_path / "explicit")
    for kind in ("tcl", "spice", "xschem"):
        for path in sorted((first / kind).iterdir()):
            assert path.read_bytes() == (second / kind / path.name).read_bytes(), path.name
