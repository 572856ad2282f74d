"""Cascoded current cell: k unit sources in parallel, one cascode and a differential switch pair.

Without its sources the cell is a head of the DAC's switch row, whose cascode takes its
source NS from the unit source array.
"""

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import extend, via_stack
from embra.geometry import Box, Cell
from embra.netlist import Subckt

PORTS = ["IOUTP", "IOUTN", "VBN", "VBC", "SWP", "SWN", "VSS", "VDD"]
HEAD_PORTS = ["IOUTP", "IOUTN", "NS", "VBC", "SWP", "SWN", "VSS", "VDD"]
DIRECTIONS = {"VBN": "in", "VBC": "in", "SWP": "in", "SWN": "in", "IOUTP": "inout", "IOUTN": "inout"}
HEAD_DIRECTIONS = {"NS": "inout", "VBC": "in", "SWP": "in", "SWN": "in", "IOUTP": "inout", "IOUTN": "inout"}
ROW_GAP = 500
SPINE_GAP = 1000
SPINE_PITCH = 800
SPINE_WIDTH = 400
SPINES = ["VBN", "NS", "VBC", "NC", "SWP", "IOUTP", "SWN", "IOUTN"]
HEAD_SPINES = SPINES[1:]


def directions(sources=True):
    return DIRECTIONS if sources else HEAD_DIRECTIONS


def build(name, params, units, rows, sources=True):
    ports, spines = (PORTS, SPINES) if sources else (HEAD_PORTS, HEAD_SPINES)
    cell = Cell(name, ports=list(ports))
    netlist = Subckt(name, list(ports))
    unit, cascode, switch = params.unit, params.cascode, params.switch

    # device rows, bottom to top, with the nets of source, drain and gate
    plan = []
    if sources:
        per_row = units // rows
        plan += [(unit, per_row * unit.fingers, True, ("VSS", "NS", "VBN")) for _ in range(rows)]
    plan.append((cascode, units * cascode.fingers, False, ("NS", "NC", "VBC")))
    plan.append((switch, switch.fingers, False, ("NC", "IOUTP", "SWP")))
    plan.append((switch, switch.fingers, False, ("NC", "IOUTN", "SWN")))

    y = 0
    bands = {net: [] for net in spines}
    vss_bars = []
    right = 0
    for size, fingers, tap, (source, drain, gate) in plan:
        origin = y - mosfet.BOTTOM
        terminals = mosfet.draw(cell, "nfet", size.w, size.l, fingers, 0, origin, tap=tap)
        right = max(right, terminals.diffusion.x1)
        for _ in range(fingers):
            netlist.fet("nfet", drain, gate, source, "VSS", size.w, size.l)
        if source == "VSS":
            vss_bars.append(terminals.source_bar)
        else:
            bands[source].append((tech.MET1, terminals.source_bar))
        bands[drain].append((tech.MET2, terminals.drain_strap))
        bands[gate].append((tech.MET1, terminals.gate_strip))
        y = origin + size.w + mosfet.TOP_ABOVE_W + ROW_GAP

    # spines on metal 3, one for each net, right of the devices
    spine_x = {}
    for index, net in enumerate(spines):
        spine_x[net] = right + SPINE_GAP + index * SPINE_PITCH + SPINE_WIDTH // 2
    for net in spines:
        x = spine_x[net]
        centres = []
        for layer, box in bands[net]:
            extend(cell, layer, box, x + 200)
            centre = (box.y0 + box.y1) // 2
            centre -= centre % 5
            via_stack(cell, x, centre, layer, tech.MET3)
            centres.append(centre)
        spine = Box(x - SPINE_WIDTH // 2, min(centres) - 350, x + SPINE_WIDTH // 2, max(centres) + 350)
        cell.label(net, tech.MET3, spine, port=net in ports)

    # guard ring, with the source bars of the unit rows run into its p+ side
    content = cell.bbox()
    inner, ring_cell, ring_netlist = guard_ring.around(cell, content, params.ring, f"guard_ring_{name}")
    for bar in vss_bars:
        cell.add(tech.MET1, Box(inner.x0 - params.ring.width // 2, bar.y0, inner.x1 + params.ring.width // 2, bar.y1))
    guard_ring.port_patches(cell, inner, params.ring)
    return cell, netlist, [(ring_cell, ring_netlist)]
