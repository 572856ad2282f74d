import pytest

from embra import picture


@pytest.fixture
def small_gds(tmp_path):
    from klayout import db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plate")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 2000))
    path = tmp_path / "plate.gds"
    layout.write(str(path))
    return path


def test_a_picture_has_the_given_width_and_the_cell_proportions(small_gds, tmp_path):
    png = tmp_path / "plate.png"
    assert picture.main([str(small_gds), "plate", str(png), "--width", "200"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    header = png.read_bytes()
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (200, 100)


def test_a_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "none.gds"), "plate", str(tmp_path / "x.png")]) == 2
    assert "none.gds is missing" in capsys.readouterr().err


def test_a_missing_cell_fails(small_gds, tmp_path, capsys):
    assert picture.main([str(small_gds), "other", str(tmp_path / "x.png")]) == 2
    assert "holds no cell other" in capsys.readouterr().err


def test_a_missing_kit_fails(small_gds, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert picture.main([str(small_gds), "plate", str(tmp_path / "x.png")]) == 2
    assert "layer properties" in capsys.readouterr().err
