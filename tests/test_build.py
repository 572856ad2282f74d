import pytest

from embra import build, geometry


def run(tmp_path, kit_name):
    """Magic on a cell that places one kit cell, written and run as a build runs it."""
    cell = geometry.Cell("kit_probe", shapes=[("m1", geometry.Box(0, 0, 460, 480))])
    cell.place(geometry.kit_cell(kit_name, 460, 2720), "kit0", 0, 0)
    folders = {kind: tmp_path / kind for kind in ("tcl", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir()
    build.write_text(str(folders["tcl"] / "kit_probe.tcl"), geometry.magic_tcl(cell))
    build.run_all([(cell, None, {})], str(folders["tcl"]), str(folders["gds"]), build.magicrc())
    return (folders["tcl"] / "kit_probe.log").read_text(), folders["gds"] / "kit_probe.gds"


def test_a_kit_cell_that_is_read_builds_past_the_new_cell_message(tmp_path):
    log, gds = run(tmp_path, "sky130_fd_sc_hd__fill_1")
    assert "Cell kit_probe couldn't be read" in log.splitlines()
    assert "Cell sky130_fd_sc_hd__fill_1 read from path" in log
    assert gds.is_file()


def test_a_kit_cell_that_cannot_be_read_stops_the_build(tmp_path):
    with pytest.raises(build.BuildError, match="Cell sky130_fd_sc_hd__absent_1 couldn't be read"):
        run(tmp_path, "sky130_fd_sc_hd__absent_1")
