import os
import subprocess
from decimal import Decimal

import pytest

from embra.netlist import symbol_pins
from support import PARAMETER_SETS, run_embra

TEXT_VIEWS = ("tcl", "spice", "xschem")


def view_files(out):
    return {path.relative_to(out): path.read_bytes() for kind in TEXT_VIEWS for path in sorted((out / kind).iterdir())}


def subcircuit_ports(spice_path):
    """Ports of the file's own subcircuit, the one named after it; a block's file holds its parts too."""
    for line in spice_path.read_text().splitlines():
        if line.startswith(f".subckt {spice_path.stem} "):
            return line.split()[2:]
    raise AssertionError(f"{spice_path} has no .subckt {spice_path.stem} line")


@pytest.mark.parametrize("name", sorted(PARAMETER_SETS))
def test_same_parameters_give_identical_views(name, tmp_path):
    # Two processes with different hash seeds, so that an unordered set in the drawing shows up.
    for folder, seed in (("first", "1"), ("second", "2")):
        result = run_embra("build", PARAMETER_SETS[name], "--out", tmp_path / folder, "--no-magic", hash_seed=seed)
        assert result.returncode == 0, result.stderr

    first = view_files(tmp_path / "first")
    assert first and first == view_files(tmp_path / "second")


def test_tcl_coordinates_lie_on_the_grid(views):
    count, off_grid = 0, []
    for script in sorted((views / "tcl").glob("*.tcl")):
        for line in script.read_text().splitlines():
            if not line.startswith("box "):
                continue
            for word in line.split()[1:]:
                count += 1
                value = Decimal(word.removesuffix("um")) * 1000
                if (word != "0" and not word.endswith("um")) or value % 5:
                    off_grid.append(f"{script.name}: {line}")
    assert count > 0 and off_grid == []


def test_symbol_pins_follow_subcircuit_ports(views):
    cells = sorted(path.stem for path in (views / "spice").glob("*.spice"))
    assert cells == sorted(path.stem for path in (views / "xschem").glob("*.sym"))
    for cell in cells:
        ports = subcircuit_ports(views / "spice" / f"{cell}.spice")
        assert symbol_pins((views / "xschem" / f"{cell}.sym").read_text()) == ports, cell


def pin_centres(symbol_text):
    """Each pin of a symbol with the centre of its box."""
    centres = {}
    for line in symbol_text.splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = (Decimal(word) for word in line.split()[2:6])
            name = line.split("name=")[1].split()[0].rstrip("}")
            centres[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return centres


def test_xschem_netlists_symbol_pins_in_port_order(views, tmp_path):
    # Each symbol sits 1000 units right of the last, with a label named CELL_PORT on every pin.
    cells = sorted(path.stem for path in (views / "xschem").glob("*.sym"))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, cell in enumerate(cells):
        symbol = views / "xschem" / f"{cell}.sym"
        lines.append(f"C {{{symbol}}} {1000 * index} 0 0 0 {{name=x_{cell}}}")
        for pin, (x, y) in pin_centres(symbol.read_text()).items():
            lines.append(f"C {{lab_pin.sym}} {1000 * index + x} {y} 0 0 {{name=l_{cell}_{pin} lab={cell}_{pin}}}")
    schematic = tmp_path / "placed.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # xschem writes no netlist unless HOME holds a .xschem folder.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "netlist"
    out.mkdir()
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", "set undo_type memory", "-o", str(out), str(schematic)],
        cwd=tmp_path, env=dict(os.environ, HOME=str(home)), capture_output=True, stdin=subprocess.DEVNULL, timeout=120,
    )

    # xschem breaks a long instance line onto '+' lines.
    instances = {}
    text = (out / "placed.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        if line.startswith("x_"):
            words = line.split()
            instances[words[0][2:]] = words[1:-1]
    assert sorted(instances) == cells
    for cell in cells:
        ports = subcircuit_ports(views / "spice" / f"{cell}.spice")
        assert instances[cell] == [f"{cell}_{port}" for port in ports], cell
