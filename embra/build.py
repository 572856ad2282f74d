"""Writing every view of every cell of a parameter set, and running Magic on the scripts."""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from embra import cells, geometry, netlist
from embra.blocks import csdac8

MAGIC_TIMEOUT = 600


class BuildError(Exception):
    pass


def magicrc():
    """The kit's start-up file for Magic, once the kit and Magic are both found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(path):
        raise BuildError(f"{path} is missing")
    if shutil.which("magic") is None:
        raise BuildError("magic is not on PATH")
    return path


def views(params):
    """Every cell of the parameter set with its netlist and pin directions, subcells first."""
    found = []
    for spec in params.cells:
        cell, subckt, directions, subcells = cells.build(spec, params)
        for sub_cell, sub_netlist in subcells:
            found.append((sub_cell, sub_netlist, {}))
        found.append((cell, subckt, directions))
    names = [cell.name for cell, _, _ in found]
    for name in names:
        if names.count(name) > 1:
            raise BuildError(f"two cells are named {name}")
    return found


def block_views(params):
    """The set's block as its subcircuits, the block's last, its pin directions and its drawn cells, or nothing when the set has no block."""
    if params.block is None:
        return [], {}, [], []
    return csdac8.build(params)


def write(params, out, run_magic=True, boxes=None):
    """Write Tcl, SPICE and symbols for every cell, then run Magic to write .mag and GDS.

    A block is written as one SPICE file that holds every subcircuit it uses apart from
    the kit's, and its array and bias each get a file of their own as well, as does a drawn
    part that the block does not place yet. The box of each
    of the block's drawn cells goes into boxes, where given.
    """
    built = views(params)
    block, block_directions, block_cells, separate = block_views(params)
    own_files = block[:2] + separate + block[-1:]
    taken = {cell.name for cell, _, _ in built}
    for subckt in own_files:
        if subckt.name in taken:
            raise BuildError(f"the block's subcircuit {subckt.name} has the name of a cell of the set")
    if run_magic:
        rc = magicrc()
    folders = {kind: os.path.join(out, kind) for kind in ("tcl", "spice", "xschem", "mag", "gds")}
    for folder in folders.values():
        os.makedirs(folder, exist_ok=True)
    gds_dir = os.path.abspath(folders["gds"])
    for cell in block_cells:
        if cell.name in taken:
            raise BuildError(f"the block's cell {cell.name} has the name of a cell of the set")
        write_text(os.path.join(folders["tcl"], cell.name + ".tcl"), geometry.magic_tcl(cell))
        if boxes is not None:
            boxes[cell.name] = cell.bbox()
    for cell, subckt, directions in built:
        write_text(os.path.join(folders["tcl"], cell.name + ".tcl"), geometry.magic_tcl(cell))
        write_text(os.path.join(folders["spice"], cell.name + ".spice"), netlist.spice(subckt))
        write_text(os.path.join(folders["xschem"], cell.name + ".sym"), netlist.symbol(subckt, directions))
    if block:
        top = block[-1]
        for subckt in block[:2] + separate:
            write_text(os.path.join(folders["spice"], subckt.name + ".spice"), netlist.spice(subckt))
            write_text(os.path.join(folders["xschem"], subckt.name + ".sym"), netlist.symbol(subckt))
        text = "".join(netlist.spice(subckt) + "\n" for subckt in block)
        write_text(os.path.join(folders["spice"], top.name + ".spice"), text)
        write_text(os.path.join(folders["xschem"], top.name + ".sym"), netlist.symbol(top, block_directions, primitive=True))
    if run_magic:
        run_all(built + [(cell, None, {}) for cell in block_cells], folders["tcl"], gds_dir, rc)
    names = [cell.name for cell, _, _ in built] + [subckt.name for subckt in own_files]
    return names + [cell.name for cell in block_cells if cell.name not in names]


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def run_all(built, tcl_dir, gds_dir, rc):
    """Subcells first: every cell whose subcells are written runs in the next wave.

    Kit cells are read from the kit by Magic, so no cell waits for them.
    """
    done = set()
    pending = [cell for cell, _, _ in built]
    workers = max(1, min(4, os.cpu_count() or 1))
    while pending:
        ready = [cell for cell in pending if all(sub.name in done for sub in cell.subcells() if not sub.kit)]
        if not ready:
            raise BuildError("cells place each other in a loop")
        with ThreadPoolExecutor(workers) as pool:
            for cell, _ in zip(ready, pool.map(lambda cell: run_magic(cell, tcl_dir, gds_dir, rc), ready)):
                done.add(cell.name)
        pending = [cell for cell in pending if cell.name not in done]


def run_magic(cell, tcl_dir, gds_dir, rc):
    script = os.path.abspath(os.path.join(tcl_dir, cell.name + ".tcl"))
    mag_dir = os.path.join(os.path.dirname(gds_dir), "mag")

    # Magic's load reads an old .mag of the same name and would draw over it.
    for old in (os.path.join(mag_dir, cell.name + ".mag"), os.path.join(gds_dir, cell.name + ".gds")):
        if os.path.exists(old):
            os.remove(old)
    log = os.path.join(tcl_dir, cell.name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
            stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            cwd=mag_dir, timeout=MAGIC_TIMEOUT,
        )
    text = open(log).read()
    if result.returncode != 0:
        raise BuildError(f"magic failed on {cell.name} (exit {result.returncode}); see {log}")

    # Magic's load of a new cell first tries the cell's own .mag, which we removed above.
    # That one line is expected; any other cell that couldn't be read would be left empty.
    created = f"Cell {cell.name} couldn't be read"
    for marker in ("Unrecognized layer", "Error", "couldn't", "can't"):
        for line in text.splitlines():
            if marker in line and line.strip() != created:
                raise BuildError(f"magic reported '{line.strip()}' on {cell.name}; see {log}")
    if not os.path.isfile(os.path.join(gds_dir, cell.name + ".gds")):
        raise BuildError(f"magic wrote no GDS for {cell.name}; see {log}")
