"""Bias of the DAC: the cascoded reference stack that sets VBN, and the VBC branch fed through a pfet mirror.

The nfet rows stack up from the bottom, the two pfet rows sit above them in an
n-well ring of their own, and every other net runs to a metal 3 spine at the right.
"""

from dataclasses import replace

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import extend, via_stack
from embra.geometry import Box, Cell
from embra.netlist import Subckt

PORTS = ["VBN", "VBC", "VSS", "VDD"]
DIRECTIONS = {"VBN": "in", "VBC": "out"}
SUPPLIES = ("VSS", "VDD")
ROW_GAP = 500
TAP_STRIP = mosfet.ROW_BAR[1] - mosfet.ROW_BAR[0] + tech.MET1_SPACE
WELL_GAP = 500
GATE_VIA_GAP = 500
SPINE_GAP = 1000
SPINE_PITCH = 800
SPINE_WIDTH = 400
SPINES = ["VBN", "NR", "VBC", "NB", "PD"]

# Every row has a tap directly below it. A device wider than STRIPE is drawn as
# several rows, so that no diffusion lies further than 15 um from a tap (LU.2, LU.3).
STRIPE = tech.TAP_DISTANCE - 1000


def build(name, params, options):
    cell = Cell(name, ports=list(PORTS))
    netlist = Subckt(name, list(PORTS))
    unit, cascode = params.unit, params.cascode
    reference, copy, rows = options["reference"], options["copy"], options["rows"]
    pfet, branch, decoupling = options["pfet"], options["branch"], options["decoupling"]

    # device rows, bottom to top, with the nets of source, drain and gate
    nfet_rows = [(decoupling, decoupling.fingers, ("VSS", "VSS", "VBN"))]
    nfet_rows += [(unit, reference // rows * unit.fingers, ("VSS", "NR", "VBN")) for _ in range(rows)]
    nfet_rows += [
        (cascode, reference * cascode.fingers, ("NR", "VBN", "VBC")),
        (unit, copy * unit.fingers, ("VSS", "PD", "VBN")),
        (branch, branch.fingers, ("VSS", "NB", "VBC")),
        (cascode, copy * cascode.fingers, ("NB", "VBC", "VBC")),
        (decoupling, decoupling.fingers, ("VSS", "VSS", "VBC")),
    ]
    pfet_rows = [
        (pfet, pfet.fingers, ("VDD", "VBC", "PD")),
        (pfet, pfet.fingers, ("VDD", "PD", "PD")),
    ]

    # A p+ tap strip lies below every nfet row whose source is not on it.
    bands = {net: [] for net in SPINES}
    tap_origins = []
    y = 0
    for size, fingers, nets in stripes(nfet_rows):
        if nets[0] != "VSS":
            tap_origins.append(tap_strip(cell, mosfet.width(size.l, fingers), y))
            y += TAP_STRIP
        terminals, origin = draw_row(cell, netlist, "nfet", size, fingers, nets, y, bands)
        if nets[0] == "VSS":
            tap_origins.append(origin)
        y = origin + size.w + mosfet.TOP_ABOVE_W + ROW_GAP

    # pfet rows, far enough up that their n-well ring clears the nfets by WELL_GAP
    y = cell.bbox().y1 + WELL_GAP + params.ring.clearance + params.ring.width + tech.NWELL_OVER_NTAP
    first_pfet = len(cell.shapes)
    pfet_origins, gate_strips = [], []
    for size, fingers, nets in stripes(pfet_rows):
        terminals, origin = draw_row(cell, netlist, "pfet", size, fingers, nets, y, bands, gate_band=False)
        pfet_origins.append(origin)
        gate_strips.append(terminals.gate_strip)
        y = origin + size.w + mosfet.top_above_w("pfet") + ROW_GAP

    # pfet gates up to metal 2 inside the ring, since its metal 1 is a closed loop
    via_x = mosfet.width(pfet.l, pfet.fingers) + GATE_VIA_GAP
    for strip in gate_strips:
        centre = (strip.y0 + strip.y1) // 2
        extend(cell, tech.MET1, strip, via_x)
        via_stack(cell, via_x, centre, tech.MET1, tech.MET2)
        bands["PD"].append((tech.MET2, cell.add(tech.MET2, Box(via_x - mosfet.COLUMN_HALF, strip.y0, via_x + mosfet.COLUMN_HALF, strip.y1))))

    # n-well ring, with the source bars and tap bars of the pfet rows run into its n+ tap
    pfet_content = extent(box for _, box in cell.shapes[first_pfet:])
    well_inner, well, well_cell, well_netlist = guard_ring.nwell_around(cell, pfet_content, params.ring, f"guard_ring_{name}_nwell")
    half = params.ring.width // 2
    for origin in pfet_origins:
        run_tap_bar(cell, tech.NTAP, well_inner.x0 - half, well_inner.x1 + half, origin)

    # spines on metal 3, one for each net, right of the devices
    right = cell.bbox().x1
    for index, net in enumerate(SPINES):
        x = right + SPINE_GAP + index * SPINE_PITCH + SPINE_WIDTH // 2
        centres = []
        for layer, box in bands[net]:
            extend(cell, layer, box, x + 200)
            centre = (box.y0 + box.y1) // 2
            centre -= centre % 5
            via_stack(cell, x, centre, layer, tech.MET3)
            centres.append(centre)
        spine = Box(x - SPINE_WIDTH // 2, min(centres) - 350, x + SPINE_WIDTH // 2, max(centres) + 350)
        cell.label(net, tech.MET3, spine, port=net in PORTS)

    # Guard ring, kept far enough out that its n-well clears the pfets' n-well by
    # nwell.2a, because the two cannot merge across the p+ ring between them.
    ring = params.ring
    content = cell.bbox()
    reach = tech.NWELL_SPACE - guard_ring.PTAP_TO_NWELL - ring.width - ring.clearance
    if reach > 0:
        content = content.union(well.grow(reach))
    inner, ring_cell, ring_netlist = guard_ring.around(cell, content, ring, f"guard_ring_{name}")
    for origin in tap_origins:
        run_tap_bar(cell, tech.PTAP, inner.x0 - half, inner.x1 + half, origin)

    # n-well ring's top side up to the n+ ring on metal 2, over the p+ ring
    _, inset = guard_ring.spans(ring.width)
    outer_top = guard_ring.ring_boxes(inner, ring.width + guard_ring.PTAP_TO_NWELL + inset, ring.width)[1]
    well_top = guard_ring.ring_boxes(well_inner, 0, ring.width)[1]
    bridge_x = well_inner.x0 + well_inner.width // 20 * 10
    low, high = (well_top.y0 + well_top.y1) // 2, (outer_top.y0 + outer_top.y1) // 2
    via_stack(cell, bridge_x, low, tech.MET1, tech.MET2)
    via_stack(cell, bridge_x, high, tech.MET1, tech.MET2)
    pad = tech.VIA1_WIDTH // 2
    cell.add(tech.MET2, Box(bridge_x - mosfet.COLUMN_HALF, low - pad, bridge_x + mosfet.COLUMN_HALF, high + pad))

    guard_ring.port_patches(cell, inner, ring)
    return cell, netlist, [(well_cell, well_netlist), (ring_cell, ring_netlist)]


def stripes(rows):
    """Each row as one or more rows of at most STRIPE of width, whose widths add up to the device's."""
    result = []
    for size, fingers, nets in rows:
        count = -(-size.w // STRIPE)
        steps = size.w // 10
        for index in range(count):
            width = (steps // count + (1 if index < steps % count else 0)) * 10
            result.append((replace(size, w=width), fingers, nets))
    return result


def draw_row(cell, netlist, kind, size, fingers, nets, y, bands, gate_band=True):
    """One device row whose lowest shape sits at y; a row with drain on its source is a MOS capacitor."""
    source, drain, gate = nets
    origin = y - mosfet.BOTTOM
    terminals = mosfet.draw(cell, kind, size.w, size.l, fingers, 0, origin, tap=source in SUPPLIES)
    body = "VSS" if kind == "nfet" else "VDD"
    for _ in range(fingers):
        netlist.fet(kind, drain, gate, source, body, size.w, size.l)

    if drain == source:
        tie_drains(cell, size, fingers, origin)
    else:
        bands[drain].append((tech.MET2, terminals.drain_strap))
    if source not in SUPPLIES:
        bands[source].append((tech.MET1, terminals.source_bar))
    if gate_band:
        bands[gate].append((tech.MET1, terminals.gate_strip))
    return terminals, origin


def tap_strip(cell, width, y):
    """A p+ tap strip alone, as a row's tap bar would lie at y; returns the row origin it belongs to."""
    origin = y - mosfet.BOTTOM
    mosfet.draw_tap_bar(cell, "p", 0, width, origin)
    return origin


def tie_drains(cell, size, fingers, origin):
    """Drain columns run down to the source bar, as the source columns do."""
    for index in range(1, fingers + 1, 2):
        centre = index * (mosfet.SD + size.l) + mosfet.SD // 2
        cell.add(tech.MET1, Box(centre - mosfet.COLUMN_HALF, origin + mosfet.ROW_BAR[1],
                                centre + mosfet.COLUMN_HALF, origin - mosfet.MET1_PAST_DIFF))


def run_tap_bar(cell, tap, x0, x1, origin):
    """Tap, li and metal 1 of a row's tap bar from x0 to x1."""
    li_inset = (mosfet.ROW_BAR[1] - mosfet.ROW_BAR[0] - tech.LI_WIDTH) // 2
    cell.add(tap, Box(x0, origin + mosfet.TAP[0], x1, origin + mosfet.TAP[1]))
    cell.add(tech.LI, Box(x0, origin + mosfet.ROW_BAR[0] + li_inset, x1, origin + mosfet.ROW_BAR[1] - li_inset))
    cell.add(tech.MET1, Box(x0, origin + mosfet.ROW_BAR[0], x1, origin + mosfet.ROW_BAR[1]))


def extent(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result
