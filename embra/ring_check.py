"""The guard ring's own check, which stands in for its LVS.

signoff refuses LVS of a cell whose schematic holds no device, and a standalone
guard ring holds none by design. We extract the ring with Magic instead and ask
two things of the result: that it holds no device, and that the labels VSS and
VDD name two different nets.
"""

import os
import shlex
import tempfile

from embra import build, process
from embra.verdict import CheckFailed, Verdict

MAGIC_TIMEOUT = 120
SUPPLIES = ("VSS", "VDD")
DONE = "ring-check: done"
NO_CELL = "ring-check: no cell"


def check(gds, cell, timeout=MAGIC_TIMEOUT):
    """Extract one cell of a GDS file and judge it as a bare guard ring."""
    try:
        ext_text, spice_text = extract(gds, cell, timeout)
        nets = ext_nets(ext_text)
        devices = spice_devices(spice_text, cell)
    except CheckFailed as error:
        return Verdict(False, str(error))

    if devices:
        first = " ".join(devices[0].split()[:6])
        return Verdict(False, f"the extraction holds {len(devices)} device(s), the first being '{first}'")
    for label in SUPPLIES:
        if label not in nets:
            return Verdict(False, f"the extraction found no net labelled {label}")
    if nets.find(SUPPLIES[0]) == nets.find(SUPPLIES[1]):
        return Verdict(False, f"{SUPPLIES[0]} and {SUPPLIES[1]} are one net")
    return Verdict(True, f"no device, and {SUPPLIES[0]} and {SUPPLIES[1]} are two nets")


def extract(gds, cell, timeout):
    """Run Magic in a temporary folder and return the cell's .ext and SPICE text."""
    if not os.path.isfile(gds):
        raise CheckFailed(f"{gds}: no such GDS file")
    if not os.access(gds, os.R_OK):
        raise CheckFailed(f"{gds}: not readable")
    try:
        rc = build.magicrc()
    except build.BuildError as error:
        raise CheckFailed(str(error)) from None

    with tempfile.TemporaryDirectory(prefix="ring-check-") as folder:
        script = os.path.join(folder, "extract.tcl")
        with open(script, "w") as handle:
            handle.write(magic_script(os.path.abspath(gds), cell))
        log = run_magic(script, rc, folder, timeout)

        # Magic reads what it can of a broken GDS and carries on, so its own complaints decide.
        for line in log.splitlines():
            if line.startswith("Error") or "couldn't be read" in line:
                raise CheckFailed(f"magic reported '{line.strip()}'")
        if NO_CELL in log:
            raise CheckFailed(f"{gds} holds no cell named {cell}")
        if DONE not in log:
            raise CheckFailed("magic stopped before the end of its script")
        return read_output(folder, cell, ".ext"), read_output(folder, cell, ".spice")


def magic_script(gds, cell):
    return "\n".join([
        f"gds read {tcl_word(gds)}",
        f"if {{[lsearch -exact [cellname list allcells] {tcl_word(cell)}] < 0}} {{",
        f'    puts stdout "{NO_CELL}"',
        "    quit -noprompt",
        "}",
        f"load {tcl_word(cell)}",
        "extract all",
        "ext2spice lvs",
        "ext2spice",
        f'puts stdout "{DONE}"',
        "quit -noprompt",
    ]) + "\n"


def tcl_word(text):
    if any(character in text for character in "{}\\\n"):
        raise CheckFailed(f"'{text}' cannot be passed to Magic")
    return "{" + text + "}"


def run_magic(script, rc, folder, timeout):
    try:
        returncode, log, _ = process.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], folder, timeout, merge_output=True)
    except process.ProcessError as error:
        raise CheckFailed(str(error)) from None
    if returncode < 0:
        raise CheckFailed(f"magic was ended by signal {-returncode}")
    if returncode != 0:
        raise CheckFailed(f"magic ended with exit {returncode}")
    return log


def read_output(folder, cell, suffix):
    path = os.path.join(folder, cell + suffix)
    if not os.path.isfile(path):
        raise CheckFailed(f"magic wrote no {cell}{suffix}")
    with open(path, errors="replace") as handle:
        return handle.read()


class Nets:
    """Net names joined by Magic's equiv and merge lines."""

    def __init__(self):
        self.parent = {}

    def add(self, name):
        self.parent.setdefault(name, name)

    def find(self, name):
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, one, other):
        self.add(one)
        self.add(other)
        self.parent[self.find(one)] = self.find(other)

    def __contains__(self, name):
        return name in self.parent


def ext_nets(text):
    """The nets of a Magic .ext file, each known by all of its names."""
    lines = text.splitlines()
    if not any(line.startswith("tech ") for line in lines[:10]):
        raise CheckFailed("the .ext file has no tech line, so it is not an extraction")
    nets = Nets()
    for line in lines:
        try:
            words = shlex.split(line)
        except ValueError:
            raise CheckFailed(f"cannot read the .ext line '{line}'") from None
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            if len(words) < 2:
                raise CheckFailed(f"cannot read the .ext line '{line}'")
            nets.add(words[1])
        elif words[0] in ("equiv", "merge"):
            if len(words) < 3:
                raise CheckFailed(f"cannot read the .ext line '{line}'")
            nets.join(words[1], words[2])
    return nets


def spice_devices(text, cell):
    """Every device line of an extracted netlist, in the cell or in any subcircuit below it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())

    subcircuits = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell.lower() not in subcircuits:
        raise CheckFailed(f"the extracted netlist has no subcircuit {cell}")
    if sum(line.lower().startswith(".subckt") for line in lines) != sum(line.lower().startswith(".ends") for line in lines):
        raise CheckFailed("the extracted netlist has a .subckt without its .ends")

    devices = []
    for line in lines:
        letter = line[0].upper()
        if letter == "X":
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 2 and words[-1].lower() in subcircuits:
                continue
            devices.append(line)
        elif letter.isalpha():
            devices.append(line)
        elif letter != ".":
            raise CheckFailed(f"cannot read the netlist line '{line}'")
    return devices
