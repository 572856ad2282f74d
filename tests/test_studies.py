import klayout.db as db
import pytest

from support import CASES, load_script

study = load_script(CASES / "studies" / "mirror_diffusion.py", "mirror_diffusion")


def write_gds(path, rectangles, layer=study.DIFF):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror")
    index = layout.layer(*layer)
    for left, bottom, right, top in rectangles:
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def test_overlapping_rows_count_once(tmp_path):
    # 10 x 2 and 4 x 3 um overlapping by 4 x 1 um: 20 + 12 - 4 = 28 um2
    path = write_gds(tmp_path / "mirror.gds", [(0, 0, 10, 2), (6, 1, 10, 4)])
    assert study.diffusion_um2(path) == pytest.approx(28.0)


def test_no_diffusion_fails(tmp_path):
    path = write_gds(tmp_path / "mirror.gds", [(0, 0, 10, 2)], layer=(66, 20))
    with pytest.raises(ValueError, match="diffusion"):
        study.diffusion_um2(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such GDS"):
        study.diffusion_um2(str(tmp_path / "absent.gds"))


def test_other_cell_fails(tmp_path):
    path = write_gds(tmp_path / "mirror.gds", [(0, 0, 1, 1)])
    with pytest.raises(ValueError, match="no cell"):
        study.diffusion_um2(path, cell="unit_cell")
