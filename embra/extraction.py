"""Our own extraction with resistance: Magic's resistor network, reduced to what the devices need.

Magic's `extresist` writes a resistor for every tile of every wire and every contact cut, so a large
array gives a netlist that ngspice takes minutes to load and solve. We keep the devices, the
schematic's subcircuit name and port order and every capacitor, and reduce the resistors in three
steps. First we remove every inner node whose removal adds no resistor, which is exact. Then we solve
each net for a unit current at each of its devices' pins, join neighbouring nodes of the net whose
potentials lie within a tolerance of the net's largest potential, and fit the resistors between the
groups to the currents that flowed between them. Last we run the exact removal again.

One subcell, such as the DAC's logic row of kit cells, can be given capacitance alone. Its instances
are left out of the resistance extraction, which keeps a node at each of their ports, and its plain
extraction joins the reduced network once for each instance.
"""

import argparse
import heapq
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from embra import build

TOLERANCE = 1e-2
DENSE_NODES = 2500
FIT_RANGE = 100
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS_MODEL = re.compile(r"fet|mos", re.I)

SCRIPT_START = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
if {[cellname list exists flat] eq 0} { error {the cell was not read} }
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
"""
SCRIPT_END = """} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""
RESISTANCE = """extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o flat.spice
"""
MAGIC_SCRIPT = SCRIPT_START + "extresist simplify off\nport makeall\nextract all\n" + RESISTANCE + SCRIPT_END

# Magic 8.3.629 crashes in extresist when two port labels share a net, skips a net of gates that has
# no port, and with aliases writes every label of a net under one name, which shorts the wire between
# them. So where the block's nets carry several labels, a plain extraction first tells which labels
# share a net (aliases.ext), one label of each net is made a port, and the resistance extraction runs
# without aliases.
ALIASES_SCRIPT = SCRIPT_START + "extract all\nfile rename -force flat.ext aliases.ext\n" + SCRIPT_END
SPLIT_SCRIPT = SCRIPT_START + "extresist simplify off\nextract no aliases\nextract all\n" + RESISTANCE + SCRIPT_END
PLAIN_SCRIPT = SCRIPT_START + "port makeall\nextract all\next2spice -o flat.spice\n" + SCRIPT_END

# The label, pin and drawing purposes of a metal layer on sky130, all of which Magic reads as that metal.
METAL_PURPOSES = (5, 16, 20)
# The port that the substrate capacitance of a capacitance-only cell goes to.
GROUND = "VSS"


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    rest: list


@dataclass
class Network:
    """A flat netlist: devices, resistors as conductances between node names, and capacitors."""

    name: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    links: dict = field(default_factory=lambda: defaultdict(dict))
    capacitors: list = field(default_factory=list)
    net_of: dict = field(default_factory=dict)
    home: dict = field(default_factory=dict)
    titles: dict = field(default_factory=dict)

    def add_resistor(self, a, b, ohms):
        if a == b:
            return
        siemens = 1 / max(ohms, 1e-6)
        self.links[a][b] = self.links[a].get(b, 0) + siemens
        self.links[b][a] = self.links[b].get(a, 0) + siemens

    def resistor_count(self):
        return sum(len(around) for around in self.links.values()) // 2

    def node_count(self):
        nodes = set(self.links) | {node for device in self.devices for node in device.nodes}
        return len(nodes | {node for a, b, _ in self.capacitors for node in (self.place(a), self.place(b))})

    def kept(self):
        """Nodes that must stay: device pins and ports."""
        return {node for device in self.devices for node in device.nodes} | set(self.ports)

    def place(self, node):
        """The node that now holds a removed node's capacitance."""
        path = []
        while node in self.home:
            path.append(node)
            node = self.home[node]
        for step in path:
            self.home[step] = node
        return node


# reading

def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * UNITS.get(match[2] or "", 1)


def logical_lines(path):
    """(line number, words) of a SPICE file, with continuations joined and comments dropped."""
    text = read_text(path)
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise ExtractionError(f"{path}:{number_}: a continuation with no line before it")
            lines[-1][1].extend(words[1:])
        elif words[0].startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number_}: a continuation with no line before it")
            lines[-1][1].extend([words[0][1:], *words[1:]])
        else:
            lines.append((number_, words))
    return lines


def read_magic(path, labels=None):
    """Magic's flat netlist from ext2spice with extresist on, its node names mapped to nets by labels."""
    labels = labels or {}
    network, inside = Network(), False
    for line, words in logical_lines(path):
        where = f"{path}:{line}"
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2:
                raise ExtractionError(f"{where}: a second or empty .subckt")
            network.name, network.ports, inside = words[1], words[2:], True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            break
        elif not inside:
            raise ExtractionError(f"{where}: '{' '.join(words)[:80]}' stands outside the subcircuit")
        elif head[0] == "r" and len(words) >= 4:
            try:
                ohms = number(words[3])
            except ValueError:
                raise ExtractionError(f"{where}: cannot read the resistor '{' '.join(words)[:80]}'") from None
            if ohms < 0:
                raise ExtractionError(f"{where}: the resistor {words[0]} is negative")
            network.add_resistor(words[1], words[2], ohms)
        elif head[0] == "c" and len(words) >= 4:
            try:
                network.capacitors.append((words[1], words[2], number(words[3])))
            except ValueError:
                raise ExtractionError(f"{where}: cannot read the capacitor '{' '.join(words)[:80]}'") from None
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2 or any("=" not in word for word in words[1 + len(plain):]):
                raise ExtractionError(f"{where}: cannot read the device '{' '.join(words)[:80]}'")
            network.devices.append(Device(words[0], plain[:-1], words[len(plain):]))
        elif head[0] in "md" and len(words) >= {"m": 6, "d": 4}[head[0]]:
            count = {"m": 4, "d": 2}[head[0]]
            network.devices.append(Device(words[0], words[1:1 + count], words[1 + count:]))
        else:
            raise ExtractionError(f"{where}: cannot read '{' '.join(words)[:80]}'")
    if not network.name:
        raise ExtractionError(f"{path} holds no .subckt")
    if inside:
        raise ExtractionError(f"{path}: the subcircuit {network.name} has no .ends")

    nodes = set(network.links) | set(network.ports) | {node for device in network.devices for node in device.nodes}
    nodes |= {node for a, b, _ in network.capacitors for node in (a, b)}
    for node in nodes:
        base = node.split(".")[0]
        network.net_of[node] = labels.get(base, base)
    return network


def check_nets(network, path):
    for a, around in network.links.items():
        for b in around:
            if network.net_of[a] != network.net_of[b]:
                raise ExtractionError(f"{path}: a resistor joins {a} of the net {network.net_of[a]} to {b} of the net {network.net_of[b]}")


def read_ports(path, cell):
    """The schematic's name and port order of cell."""
    for _, words in logical_lines(path):
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return words[1], [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"{path} has no .subckt {cell}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None


def read_labels(path):
    """Magic's label names and the texts they stand for, one pair a line."""
    labels = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) != 2:
            raise ExtractionError(f"{path}: cannot read '{line}'")
        labels[words[0]] = words[1]
    return labels


def read_aliases(path):
    """Each name of Magic's equiv lines, mapped to one name of its net."""
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0] == "equiv":
            if len(words) != 3:
                raise ExtractionError(f"{path}: cannot read '{line[:80]}'")
            a, b = (root(word.strip('"')) for word in words[1:])
            parent[max(a, b)] = min(a, b)
    return {name: root(name) for name in parent}


def read_substrate_name(path):
    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0] == "substrate":
            if len(words) < 2:
                raise ExtractionError(f"{path}: cannot read '{line[:80]}'")
            return words[1].strip('"')
    raise ExtractionError(f"{path} names no substrate node")


def read_substrate_farads(path, labels):
    """Each net's capacitance to the substrate, from the plain extraction's node lines."""
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0] == "node":
            if len(words) < 4:
                raise ExtractionError(f"{path}: cannot read '{line[:80]}'")
            name = words[1].strip('"')
            try:
                found[labels.get(name, name)] = float(words[3]) * 1e-18
            except ValueError:
                raise ExtractionError(f"{path}: cannot read '{line[:80]}'") from None
        elif words and words[0] == "substrate":
            found.setdefault("substrate", labels.get(words[1].strip('"'), words[1].strip('"')))
    return found


def mend_substrate(network, substrate_farads):
    """Scale each net's capacitors to the substrate net down to the plain extraction's total.

    extresist gives each piece a capacitance to the substrate that already holds the piece's coupling,
    and then writes the coupling capacitors again, so a drain line gets ten times its capacitance.
    """
    substrate = substrate_farads.get("substrate")
    if substrate is None:
        raise ExtractionError("Magic's plain extraction names no substrate node, so the substrate capacitance cannot be mended")
    found = defaultdict(float)
    for a, b, farads in network.capacitors:
        nets = {network.net_of[a], network.net_of[b]}
        if substrate in nets and len(nets) == 2:
            found[(nets - {substrate}).pop()] += farads
    scale = {net: substrate_farads[net] / total for net, total in found.items() if net in substrate_farads and total > 0}
    mended = []
    for a, b, farads in network.capacitors:
        nets = {network.net_of[a], network.net_of[b]}
        if substrate in nets and len(nets) == 2:
            farads *= scale.get((nets - {substrate}).pop(), 1)
        mended.append((a, b, farads))
    network.capacitors = mended
    return scale


# reducing

def eliminate(network, growth=0):
    """Remove every inner node whose removal adds at most growth resistors, exactly.

    A removed node's neighbours are joined pairwise (star to mesh), and its capacitance moves to the
    neighbour that it is most strongly joined to.
    """
    links, kept = network.links, network.kept()
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        around = links[node]
        if degree > 2:
            neighbours = list(around)
            missing = sum(b not in links[a] for index, a in enumerate(neighbours) for b in neighbours[index + 1:])
            if missing - degree > growth:
                continue
        if not around:
            # A lone piece of metal keeps one node for its capacitors.
            if any(node in (a, b) for a, b, _ in network.capacitors):
                continue
            del links[node]
            continue
        del links[node]
        network.home[node] = max(around, key=around.get)
        star_to_mesh(links, node, around)
        for other in around:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))


def star_to_mesh(links, node, around):
    """Remove a node whose links are around, joining each pair of its neighbours with the star's share."""
    total = sum(around.values())
    neighbours = list(around)
    for other in neighbours:
        del links[other][node]
    for index, a in enumerate(neighbours):
        for b in neighbours[index + 1:]:
            siemens = around[a] * around[b] / total
            links[a][b] = links[a].get(b, 0) + siemens
            links[b][a] = links[b].get(a, 0) + siemens


def pieces(network):
    """Connected groups of resistively joined nodes."""
    seen, groups = set(), []
    for start in network.links:
        if start in seen:
            continue
        seen.add(start)
        group, stack = [], [start]
        while stack:
            node = stack.pop()
            group.append(node)
            for other in network.links[node]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        groups.append(group)
    return groups


def solve(links, nodes, reference, currents):
    """Potentials of nodes, with reference at 0 and currents (amperes into a node) flowing out through it.

    We remove nodes of least degree first and solve what is left as a dense matrix.
    """
    local = {node: dict(links[node]) for node in nodes}
    inflow = defaultdict(float, currents)
    order = []
    queue = [(len(around), node) for node, around in local.items() if node != reference]
    heapq.heapify(queue)
    remaining = len(local)
    while queue and remaining > DENSE_NODES:
        degree, node = heapq.heappop(queue)
        if node not in local or len(local[node]) != degree:
            continue
        around = local.pop(node)
        remaining -= 1
        total = sum(around.values())
        order.append((node, around, total, inflow[node]))
        for other in around:
            inflow[other] += inflow[node] * around[other] / total
        star_to_mesh(local, node, around)
        for other in around:
            if other != reference:
                heapq.heappush(queue, (len(local[other]), other))

    potential = {reference: 0.0}
    rest = [node for node in local if node != reference]
    if rest:
        index = {node: position for position, node in enumerate(rest)}
        matrix = np.zeros((len(rest), len(rest)))
        for node in rest:
            row = index[node]
            for other, siemens in local[node].items():
                matrix[row, row] += siemens
                if other != reference:
                    matrix[row, index[other]] -= siemens
        found = np.linalg.solve(matrix, np.array([inflow[node] for node in rest]))
        potential.update(zip(rest, found.tolist()))
    for node, around, total, current in reversed(order):
        potential[node] = (current + sum(siemens * potential[other] for other, siemens in around.items())) / total
    return potential


def driving_currents(network):
    """A unit current into each pin that carries current, and a net that none touches driven through all its pins.

    A MOS device carries current through its drain and source, unless both are on one net as in a dummy,
    and every other device through all its pins. A gate line or a well is then driven through its pins,
    as its charging current would.
    """
    driven, touched = defaultdict(float), defaultdict(float)
    for device in network.devices:
        nodes = device.nodes
        if MOS_MODEL.search(device_model(device)) and len(nodes) >= 3:
            channel = (0, 2) if network.net_of[nodes[0]] != network.net_of[nodes[2]] else ()
        else:
            channel = range(len(nodes))
        for position, node in enumerate(nodes):
            touched[node] += 1
            if position in channel:
                driven[node] += 1
    driven_nets = {network.net_of[node] for node in driven}
    return {node: driven[node] if network.net_of[node] in driven_nets else touched[node] for node in touched}


def device_model(device):
    return device.rest[0] if device.rest and "=" not in device.rest[0] else ""


def reference_of(network, group, kept):
    ports = sorted(node for node in group if node in network.ports)
    if ports:
        return ports[0]
    return min(group, key=lambda node: (node not in kept, node))


def net_potentials(network, currents):
    """Each node's potential, for each piece of each net on its own, and each piece's largest potential."""
    potential, scale, kept = {}, {}, network.kept()
    for group in pieces(network):
        reference = reference_of(network, group, kept)
        inside = {node: currents[node] for node in group if currents.get(node)}
        found = solve(network.links, group, reference, inside) if len(group) > 1 else {reference: 0.0}
        largest = max((abs(value) for value in found.values()), default=0.0)
        potential.update(found)
        for node in group:
            scale[node] = largest
    return potential, scale


def merge(network, potential, scale, tolerance):
    """Join neighbouring nodes whose potentials differ by less than tolerance of their piece's largest one.

    A group never spreads wider than that, never holds two ports, and never leaves its net. Each resistor
    between two groups then gets the conductance that carries the current that flowed between them before,
    at the potentials of the nodes that name them, so that those potentials stay as they were under the
    driving currents. Where the two potentials lie so close that the fitted conductance would be more than
    FIT_RANGE times larger or smaller than the plain sum, we keep the plain sum.
    """
    parent = {node: node for node in network.links}
    low, high = dict(potential), dict(potential)
    ported = {node: node in network.ports for node in network.links}
    kept = network.kept()

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    edges = sorted((abs(potential[a] - potential[b]), a, b) for a, around in network.links.items() for b in around if a < b)
    for _, a, b in edges:
        ra, rb = root(a), root(b)
        if ra == rb or network.net_of[a] != network.net_of[b] or (ported[ra] and ported[rb]):
            continue
        if max(high[ra], high[rb]) - min(low[ra], low[rb]) > tolerance * scale[a]:
            continue
        if ported[rb] or (rb in kept and ra not in kept):
            ra, rb = rb, ra
        parent[rb] = ra
        low[ra], high[ra] = min(low[ra], low[rb]), max(high[ra], high[rb])
        ported[ra] = ported[ra] or ported[rb]

    joined = {node: root(node) for node in network.links}
    summed, flow = defaultdict(float), defaultdict(float)
    for a, around in network.links.items():
        for b, siemens in around.items():
            ra, rb = joined[a], joined[b]
            if ra != rb:
                summed[ra, rb] += siemens
                flow[ra, rb] += siemens * (potential[a] - potential[b])
    merged = defaultdict(dict)
    for node in set(joined.values()):
        merged[node] = {}
    for (a, b), siemens in summed.items():
        drop = potential[a] - potential[b]
        fitted = flow[a, b] / drop if drop else 0.0
        merged[a][b] = fitted if siemens / FIT_RANGE <= fitted <= siemens * FIT_RANGE else siemens
    network.links = merged
    for node, target in joined.items():
        if node != target:
            network.home[node] = target
    for device in network.devices:
        device.nodes = [joined.get(node, node) for node in device.nodes]


def summed_by_place(network, currents):
    found = defaultdict(float)
    for node, value in currents.items():
        found[network.place(node)] += value
    return found


def random_currents(currents, seed=1):
    """The driving currents, each scaled by a factor between 0 and 2 from a fixed seed."""
    generator = np.random.default_rng(seed)
    return {node: value * generator.uniform(0, 2) for node, value in sorted(currents.items())}


def reduce(network, tolerance=TOLERANCE):
    """Reduce the network in place. Returns, for the driving currents and for randomly scaled ones, the
    largest change of a pin's potential on each net, against the net's largest potential."""
    eliminate(network)
    pins = [list(device.nodes) for device in network.devices]
    patterns = [driving_currents(network)]
    patterns.append(random_currents(patterns[0]))
    before = [net_potentials(network, currents) for currents in patterns]
    if tolerance > 0:
        merge(network, *before[0], tolerance)
        eliminate(network)
    errors = []
    for currents, (old, _) in zip(patterns, before):
        new, scale = net_potentials(network, summed_by_place(network, currents))
        worst = defaultdict(float)
        for old_nodes, device in zip(pins, network.devices):
            for old_node, node in zip(old_nodes, device.nodes):
                if scale.get(node):
                    net = network.net_of[old_node]
                    worst[net] = max(worst[net], abs(new[node] - old[old_node]) / scale[node])
        errors.append(dict(worst))
    return errors


# writing

def node_names(network, ports):
    """Output names: the schematic's port names, and NET__piece for inner nodes."""
    named, taken = {}, set()
    wanted = {port.lower(): port for port in ports}
    for node in network.ports:
        net = network.net_of[node]
        port = wanted.get(net.lower())
        if port and port.lower() not in taken:
            named[node] = port
            taken.add(port.lower())
    missing = [port for port in ports if port.lower() not in taken]
    if missing:
        raise ExtractionError(f"the layout has no label for the port{'s' * (len(missing) > 1)} {' '.join(missing)}")

    nodes = set(network.links) | {node for device in network.devices for node in device.nodes}
    nodes |= {network.place(node) for a, b, _ in network.capacitors for node in (a, b)}
    for node in sorted(nodes - set(named)):
        net = re.sub(r"[^\w\[\]<>]", "_", network.net_of[node])
        piece = re.sub(r"\W", "_", node.split(".", 1)[1]) if "." in node else re.sub(r"\W", "_", node)
        name = re.sub(r"[^\w\[\]<>]", "_", network.titles[node]) if node in network.titles else f"{net}__{piece}"
        while name.lower() in taken:
            name += "_"
        named[node] = name
        taken.add(name.lower())
    return named


def capacitor_lines(network, named):
    merged = defaultdict(float)
    for a, b, farads in network.capacitors:
        a, b = named[network.place(a)], named[network.place(b)]
        if a != b:
            merged[tuple(sorted((a, b)))] += farads
    return merged


def write(network, path, cell, ports, title):
    named = node_names(network, ports)
    lines = [f"* {cell}, {title}", f".subckt {cell} {' '.join(ports)}"]
    for device in network.devices:
        lines.append(" ".join([device.name, *(named[node] for node in device.nodes), *device.rest]))
    count = 0
    for a, around in sorted(network.links.items()):
        for b, siemens in sorted(around.items()):
            if a < b:
                lines.append(f"R{count} {named[a]} {named[b]} {1 / siemens:.9g}")
                count += 1
    capacitors = capacitor_lines(network, named)
    for index, ((a, b), farads) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{index} {a} {b} {farads:.6g}")
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")
    return count, len(capacitors), sum(capacitors.values())


# running Magic

def read_layout(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise ExtractionError(f"{gds} has no cell {cell}")
    return layout


def rename_labels(layout, cell):
    """Rename each label of cell labelNx, and return (name, text, layer, trans) of each."""
    import klayout.db as db

    labels = []
    for layer in layout.layer_indexes():
        texts = [shape.text for shape in cell.shapes(layer).each(db.Shapes.STexts)]
        cell.shapes(layer).clear(db.Shapes.STexts)
        for text in texts:
            name = f"label{len(labels)}x"
            labels.append((name, text.string, layout.get_info(layer), text.trans))
            cell.shapes(layer).insert(db.Text(name, text.trans))
    return labels


def clear_subcell_labels(layout, cell):
    import klayout.db as db

    for index in cell.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)


def flatten(gds, cell, folder, capacitance_only=None):
    """Write the cell flat as flat.gds, each top-level label renamed labelNx, and return {labelNx: text}.

    Subcells lose their labels, and each label gets a name of its own, since Magic joins like-named labels
    across an open. With capacitance_only, the instances of that cell are left out (see split), a label
    is added at each of their ports, and instances.txt names the instance and port of each.
    """
    import klayout.db as db

    layout = read_layout(gds, cell)
    top = layout.cell(cell)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "instances.txt").unlink(missing_ok=True)
    points = split(layout, top, capacitance_only, folder / "capacitance_only") if capacitance_only else []
    clear_subcell_labels(layout, top)
    labels = {name: text for name, text, _, _ in rename_labels(layout, top)}

    joins = []
    for instance, port, text, layer, point in points:
        name = f"label{len(labels)}x"
        labels[name] = f"{instance}/{text}"
        top.shapes(layout.layer(layer)).insert(db.Text(name, db.Trans(db.Vector(point))))
        joins.append(f"{name} {capacitance_only} {instance} {port}\n")
    top.flatten(True)
    for instance, _, text, layer, point in points:
        check_metal(layout, top, layer, point, f"the port {text} of {instance} ({capacitance_only})")

    top.name = "flat"
    layout.write(str(folder / "flat.gds"), db.SaveLayoutOptions())
    (folder / "labels.txt").write_text("".join(f"{name} {text}\n" for name, text in labels.items()))
    if joins:
        (folder / "instances.txt").write_text("".join(joins))
    return labels


def split(layout, top, name, folder):
    """Write the cell name flat into folder as flatten does, remove its instances from top, and return
    (instance, port label, text, layer, point in top) for each port of each instance."""
    import klayout.db as db

    if not layout.has_cell(name):
        raise ExtractionError(f"the layout has no cell {name} to extract with capacitance alone")
    target = layout.cell(name)
    if target.cell_index() == top.cell_index():
        raise ExtractionError(f"{name} is the cell being extracted, not one of its subcells")
    placements = placements_of(layout, top, target)
    if not placements:
        raise ExtractionError(f"{top.name} places no instance of {name}")

    # the cell alone, flat
    alone = db.Layout()
    alone.dbu = layout.dbu
    flat = alone.create_cell("flat")
    flat.copy_tree(target)
    clear_subcell_labels(alone, flat)
    ports = rename_labels(alone, flat)
    if not ports:
        raise ExtractionError(f"{name} has no port labels")
    for _, text, layer, _ in ports:
        if layer.datatype not in METAL_PURPOSES:
            raise ExtractionError(f"the port {text} of {name} is a label on {layer}, which is no metal's label layer")
    flat.flatten(True)
    folder.mkdir(parents=True, exist_ok=True)
    alone.write(str(folder / "flat.gds"), db.SaveLayoutOptions())
    (folder / "labels.txt").write_text("".join(f"{port} {text}\n" for port, text, _, _ in ports))

    # its instances, removed
    for cell in [top, *(layout.cell(index) for index in top.called_cells())]:
        for instance in [each for each in cell.each_inst() if each.cell_index == target.cell_index()]:
            instance.delete()
    layout.prune_cell(target.cell_index(), -1)
    return [(instance, port, text, layer, trans * db.Point(label.disp.x, label.disp.y))
            for instance, trans in placements for port, text, layer, label in ports]


def placements_of(layout, top, target):
    """(name, transformation) of each instance of target at any depth under top.

    A name is the instance's GDS name (property 61, which Magic writes) or else its cell's name and a
    number, joined to the names of the instances above it by /.
    """
    import klayout.db as db

    callers = set(target.caller_cells())
    found, taken = [], set()

    def walk(cell, trans, path):
        unnamed = defaultdict(int)
        for instance in cell.each_inst():
            child = instance.cell_index
            if child != target.cell_index() and child not in callers:
                continue
            given = instance.property(61)
            if given is None:
                given = f"{layout.cell(child).name}_{unnamed[child]}"
                unnamed[child] += 1
            elements = list(instance.cell_inst.each_cplx_trans())
            for index, each in enumerate(elements):
                name = re.sub(r"\W", "_", str(given) if len(elements) == 1 else f"{given}_{index}")
                if child != target.cell_index():
                    walk(layout.cell(child), trans * each, [*path, name])
                    continue
                whole = "/".join([*path, name])
                while whole in taken:
                    whole += "_"
                taken.add(whole)
                found.append((whole, trans * each))

    walk(top, db.ICplxTrans(), [])
    return found


def check_metal(layout, cell, layer, point, what):
    """Fail unless metal of the label layer's own metal lies under point in cell."""
    import klayout.db as db

    metal = db.Region()
    for purpose in METAL_PURPOSES:
        index = layout.find_layer(layer.layer, purpose)
        if index is not None:
            metal += db.Region(cell.shapes(index))
    # A point on the metal's edge counts as bare: Magic's resistance extraction may leave its label out.
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    if not (probe - metal).is_empty():
        raise ExtractionError(f"no metal on layer {layer.layer} of the block lies under {what} at "
                              f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um")


def run_magic(gds, cell, folder, capacitance_only=None):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rcfile = build.magicrc()
    except build.BuildError as error:
        raise ExtractionError(str(error)) from None
    flatten(gds, cell, folder, capacitance_only)
    if not capacitance_only:
        magic(folder, MAGIC_SCRIPT, rcfile)
        check_devices(folder)
        return
    magic(folder, ALIASES_SCRIPT, rcfile, "aliases")
    mark_ports(folder)
    magic(folder, SPLIT_SCRIPT, rcfile)
    check_devices(folder)
    magic(folder / "capacitance_only", PLAIN_SCRIPT, rcfile)
    check_devices(folder / "capacitance_only")


def mark_ports(folder):
    """Move one label of each net of flat.gds to its layer's pin purpose, which Magic reads as a port,
    and every other label to the label purpose.

    The net's first top-level label is chosen, or its first port point where it has none. Magic also
    makes a port of any label over a pin shape, so a pin shape under another label moves to the
    drawing purpose, which Magic reads as the same metal. A chosen label keeps its pin shape, over
    which Magic spreads the port as today's path does.
    """
    import klayout.db as db

    labels, joins = read_labels(folder / "labels.txt"), read_joins(folder / "instances.txt")
    points = {label for label, *_ in joins}
    chosen = set()
    for group in groups_of(labels, read_aliases(folder / "aliases.ext")).values():
        chosen.add(([label for label in group if label not in points] or group)[0])
    layout = db.Layout()
    layout.read(str(folder / "flat.gds"))
    cell = layout.cell("flat")
    others = defaultdict(list)
    for layer in list(layout.layer_indexes()):
        info = layout.get_info(layer)
        if info.datatype not in METAL_PURPOSES:
            continue
        for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
            purpose = 16 if shape.text.string in chosen else 5
            if purpose == 5:
                others[info.layer].append(db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
            if purpose != info.datatype:
                cell.shapes(layout.layer(info.layer, purpose)).insert(shape.text)
                shape.delete()
    for number, points in others.items():
        pins = layout.find_layer(number, 16)
        if pins is None:
            continue
        for shape in list(cell.shapes(pins).each(db.Shapes.SAll - db.Shapes.STexts)):
            if any(shape.polygon.inside(point) for point in points):
                cell.shapes(layout.layer(number, 20)).insert(shape)
                shape.delete()
    layout.write(str(folder / "flat.gds"), db.SaveLayoutOptions())


def magic(folder, script, rcfile, name="extract"):
    """Run the script on folder's flat.gds, as name.tcl with its output in name.log."""
    (folder / f"{name}.tcl").write_text(script)
    (folder / "flat.spice").unlink(missing_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if "SCRIPT FINISHED" not in done.stdout:
        raise ExtractionError(f"Magic stopped early; see {folder / f'{name}.log'}")


def check_devices(folder):
    """Check that Magic's netlist holds every device that it found."""
    if not (folder / "flat.spice").is_file():
        raise ExtractionError(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    found = len(re.findall(r"^device \S+ (?!Ignore|None)", read_text(folder / "flat.ext"), re.M))
    written = len(read_magic(folder / "flat.spice").devices)
    if found != written:
        raise ExtractionError(f"Magic found {found} devices but wrote {written}; see {folder / 'extract.log'}")


# the capacitance-only part

def read_joins(path):
    """(label, cell, instance, port label) of each port point that flatten added."""
    joins = []
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) != 4:
            raise ExtractionError(f"{path}: cannot read '{line[:80]}'")
        joins.append(tuple(words))
    if not joins:
        raise ExtractionError(f"{path} names no port")
    return joins


def groups_of(names, aliases):
    members = defaultdict(list)
    for name in names:
        members[aliases.get(name, name)].append(name)
    return members


def net_names(labels, aliases, joins):
    """Each label's net: the first top-level label's text on it, or a port point's own text on a net with none."""
    points = {label for label, *_ in joins}
    nets = {}
    for group in groups_of(labels, aliases).values():
        named = [labels[label] for label in group if label not in points]
        nets.update(dict.fromkeys(group, named[0] if named else labels[group[0]]))
    return nets


def all_nodes(network):
    nodes = set(network.links) | set(network.ports) | {node for device in network.devices for node in device.nodes}
    return nodes | {node for a, b, _ in network.capacitors for node in (a, b)}


def label_nodes(network, labels, aliases, where):
    """The node of each label.

    Without aliases Magic writes each label of a net with resistance as a node of its own, and a net
    without resistance as one node under one of its labels, which the aliases tell.
    """
    nodes, placed = all_nodes(network), {}
    members = groups_of(labels, aliases)
    for label, net in labels.items():
        found = [label] if label in nodes else [other for other in members[aliases.get(label, label)] if other in nodes]
        if not found:
            # A net that holds neither a device nor a capacitor.
            network.net_of[label] = net
            found = [label]
        elif found[0] != label and network.links.get(found[0]):
            raise ExtractionError(f"{where}: Magic kept no node at the label {label} of {net}, a net with resistance")
        placed[label] = found[0]
    return placed


def add_capacitance_only(network, folder, joins, placed):
    """Add the plain extraction in folder once for each instance in joins.

    Each instance's ports go to the nodes of its port points, its substrate to the node of its VSS port,
    and its other nodes are named after the instance. Returns the instances, devices, capacitors and farads added.
    """
    cell = joins[0][1]
    labels = read_labels(folder / "labels.txt")
    aliases = read_aliases(folder / "flat.ext")
    alone = read_magic(folder / "flat.spice", labels)
    if alone.links:
        raise ExtractionError(f"{folder / 'flat.spice'} holds resistors, which a plain extraction does not")
    nodes, members = all_nodes(alone), groups_of(labels, aliases)

    def node_of(name):
        found = [name] if name in nodes else [other for other in members.get(aliases.get(name, name), []) if other in nodes]
        return found[0] if found else None

    ports = {}
    for label, text in labels.items():
        ports[label] = node_of(label)
        if ports[label] is None:
            raise ExtractionError(f"Magic's extraction of {cell} has no node for its port {text}")
    grounds = [label for label, text in labels.items() if text == GROUND]
    if not grounds:
        raise ExtractionError(f"{cell} has no port {GROUND}, which its substrate capacitance goes to")
    substrate = read_substrate_name(folder / "flat.ext")
    substrate = node_of(substrate) or substrate
    if substrate in ports.values() and substrate != ports[grounds[0]]:
        other = next(labels[label] for label, node in ports.items() if node == substrate)
        raise ExtractionError(f"Magic names the substrate of {cell} after its port {other}, not {GROUND}")

    instances = defaultdict(dict)
    for label, other_cell, instance, port in joins:
        if other_cell != cell or port not in labels:
            raise ExtractionError(f"the port point {label} names {other_cell} {port}, which {folder} does not hold")
        instances[instance][port] = placed[label]
        if placed[label] == label:
            own = f"{instance}/{labels[port]}"
            network.titles.setdefault(label, own if network.net_of[label] == own else f"{network.net_of[label]}__{instance}_{labels[port]}")

    farads = 0.0
    for instance, joined in instances.items():
        if set(joined) != set(labels):
            raise ExtractionError(f"the instance {instance} of {cell} joins the block at {len(joined)} of its {len(labels)} ports")
        mapping = {}
        for port, target in joined.items():
            if mapping.setdefault(ports[port], target) != target:
                shared = [labels[other] for other in labels if ports[other] == ports[port]]
                raise ExtractionError(f"the ports {' and '.join(shared)} of {cell} are one net, but join two nodes of the block at {instance}")
        mapping.setdefault(substrate, joined[grounds[0]])
        prefix = re.sub(r"\W", "_", instance)

        def place(node):
            if node not in mapping:
                inner = f"{instance}/{node}"
                network.net_of[inner] = inner
                network.titles[inner] = inner
                mapping[node] = inner
            return mapping[node]

        for device in alone.devices:
            network.devices.append(Device(f"{device.name[0]}{prefix}_{device.name[1:]}", [place(node) for node in device.nodes], list(device.rest)))
        for a, b, value in alone.capacitors:
            network.capacitors.append((place(a), place(b), value))
            farads += value
    count = len(instances)
    return count, count * len(alone.devices), count * len(alone.capacitors), farads


# command line

def summary(network):
    count = sum(1 for a, b, _ in network.capacitors if network.place(a) != network.place(b))
    farads = sum(value for a, b, value in network.capacitors if network.place(a) != network.place(b))
    return network.resistor_count(), count, farads


def extract(folder, cell, schematic, out, tolerance=TOLERANCE, report=print):
    """Reduce the Magic run in folder and write the netlist out."""
    folder = Path(folder)
    labels = read_labels(folder / "labels.txt") if (folder / "labels.txt").is_file() else {}
    joins = read_joins(folder / "instances.txt") if (folder / "instances.txt").is_file() else None
    if joins:
        aliases = read_aliases(folder / "aliases.ext")
        labels = net_names(labels, aliases, joins)
    network = read_magic(folder / "flat.spice", labels)
    check_nets(network, folder / "flat.spice")
    name, ports = read_ports(schematic, cell)
    if joins:
        placed = label_nodes(network, labels, aliases, folder / "flat.spice")
        network.ports = list(dict.fromkeys(placed.values()))

    resistors, capacitors, farads = summary(network)
    report(f"Magic:   {resistors} resistors, {capacitors} capacitors, {farads * 1e15:.2f} fF, {len(network.devices)} devices")
    scale = mend_substrate(network, read_substrate_farads(folder / "flat.ext", labels))
    farads = sum(value for a, b, value in network.capacitors if a != b)
    if any(abs(value - 1) > 1e-9 for value in scale.values()):
        report(f"mended:  {farads * 1e15:.2f} fF once each piece's coupling is no longer counted in its substrate capacitance")

    # The capacitance-only part joins after the reduction, which its drains would otherwise steer: a
    # latch's output current would let the merging join the head's gate to the latch's pin.
    errors = reduce(network, tolerance)
    if joins:
        instances, devices, capacitors, added = add_capacitance_only(network, folder / "capacitance_only", joins, placed)
        report(f"capacitance only: {instances} instance{'s' * (instances > 1)} of {joins[0][1]}, {devices} devices, "
               f"{capacitors} capacitors, {added * 1e15:.2f} fF")
    resistors, capacitors, farads = write(network, out, name, ports, "reduced from Magic's resistance extraction by embra.extraction")
    report(f"reduced: {resistors} resistors, {capacitors} capacitors, {farads * 1e15:.2f} fF, {network.node_count()} nodes")
    for title, worst in zip(("driving", "random"), errors):
        if worst:
            net, error = max(worst.items(), key=lambda item: item[1])
            report(f"largest change of a pin's potential under the {title} currents: {error:.2e} of its net's largest, on {net}")
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m embra.extraction",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Extract a cell with Magic's resistance extraction and write it with its resistors reduced.",
        epilog="""example:
  python3 -m embra.extraction build/csdac8/gds/csdac8_array.gds csdac8_array \\
      build/csdac8/spice/csdac8_array.spice build/csdac8/csdac8_array.rc.spice

Magic runs in the work folder on the cell flattened by KLayout, with each top-level label renamed
labelNx (labels.txt maps them back). The netlist keeps Magic's devices and every capacitor, the
schematic's subcircuit name and port order, and names inner nodes NET__piece. Each net's capacitance
to the substrate is taken from Magic's plain extraction, since extresist counts coupling in it twice.
The command prints the resistor and capacitor counts and the capacitance before and after, and the
largest change of a pin's potential that the merging made, under the unit currents it was fitted to
and under randomly scaled ones. It exits with 1 and a message on any file it cannot read.

With --capacitance-only CELL, the instances of CELL (the DAC's logic row) get capacitance alone.
KLayout writes the block without them and with a label at each port of each instance, where the
block's own metal on the port's layer must lie, and Magic extracts that with resistance. Magic
extracts CELL once, flat and plain, and its devices and capacitors join the reduced network once for
each instance, its ports at those labels, its substrate at its VSS port, and its inner nodes named
INSTANCE_node. The coupling between the instance's wires and the block's wires over it is lost. On
our test block, a metal 3 wire across one logic row lost 11 fF of coupling to the row, and its
capacitance fell from 18 fF to 10 fF, while the block's whole capacitance fell by 0.1 %.""",
    )
    parser.add_argument("layout", help="the GDS file, or with --reuse a folder where Magic has already run")
    parser.add_argument("cell", help="the cell to extract, as named in the GDS and the schematic")
    parser.add_argument("schematic", help="the SPICE file that holds the cell's .subckt")
    parser.add_argument("out", help="the netlist to write")
    parser.add_argument("--work", help="where Magic runs (default: OUT's name with .work)")
    parser.add_argument("--reuse", action="store_true", help="take Magic's flat.spice, flat.ext and labels.txt from LAYOUT, a folder")
    parser.add_argument("--capacitance-only", metavar="CELL", help="extract the instances of CELL with capacitance alone")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest potential difference of merged nodes, against their net's largest (default {TOLERANCE:g}; 0 keeps the reduction exact)")
    args = parser.parse_args(argv)
    try:
        if args.reuse:
            folder = Path(args.layout)
            held = read_joins(folder / "instances.txt")[0][1] if (folder / "instances.txt").is_file() else None
            if held != args.capacitance_only:
                raise ExtractionError(f"{folder} holds a run with {held or 'no cell'} extracted with capacitance alone")
        else:
            folder = Path(args.work) if args.work else Path(args.out).with_suffix(".work")
            if not Path(args.layout).is_file():
                raise ExtractionError(f"cannot read {args.layout}: no such file")
            run_magic(Path(args.layout).resolve(), args.cell, folder, args.capacitance_only)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        extract(folder, args.cell, args.schematic, args.out, args.tolerance)
    except (ExtractionError, OSError) as error:
        print(f"embra.extraction: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
