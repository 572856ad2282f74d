"""Switch heads drawn as columns side by side in tiers, each tier inside one guard ring.

A column is one head: its switch pair at the bottom, upside down so that its gates face
the logic row below, and its cascode folded above it into rows of fingers. A unit cell
puts its unit source rows on top. Every device row has a p-tap strip on VSS below it and
above it, across the tier's whole width and into the ring, so that rule LU.2 rests on the
device's width alone. Vertical nets run on metal 2 in lanes beside each column, the
buses IOUTP and IOUTN on metal 3 over the switch row, and each gate strip runs the tier's
width to its spine on the right.
"""

import math
from dataclasses import dataclass, field

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import via_stack
from embra.geometry import Box, Cell
from embra.netlist import Subckt

# Magic's full rules grow the p-tap contacts by 17 x 840 + 635 nm to find rule LU.2's reach.
TAP_REACH = 14915

# Strips, as mosfet.draw_tap_bar's reference height, and rows, by their diffusion's bottom.
STRIP_BELOW = 400             # strip below a cascode row, whose metal 1 ends 140 under the source bar
STRIP_ABOVE = 1200            # next strip above a row, past its width, with licon.9 and psdm.5a to its gate contacts
SWITCH_STRIP_ABOVE = 1260     # strip above the upturned switch row's diffusion
SWITCH_STRIP_BELOW = 330      # strip below the upturned switch row, past its width, kept as far from its gate contacts
CONTACT = (mosfet.ROW_BAR[0] + mosfet.TAP_CONTACT_INSET, mosfet.ROW_BAR[1] - mosfet.TAP_CONTACT_INSET)   # -515 to -345

# Columns
LANE = 320                    # a lane's metal 2, as wide as a via1 pad
LANE_PITCH = 480
PAD = tech.VIA1_WIDTH // 2    # half a via1 pad's height, which a lane runs past its last via
DEVICE_GAP = 300              # from the lanes on either side to the devices
SWITCH_GAP = tech.DIFF_SPACE  # between the two switches

# Buses over the switch row, pins past the ring, and the gap between tiers
BUS = 600
PIN = 320
JOIN_GAP = 500
JOIN_PITCH = 640              # via2 pads of 370 on metal 2 with met2.2 between them
TIER_GAP = 1300               # nwell.2a between the n-well rings of two tiers


class HeadError(ValueError):
    pass


@dataclass(frozen=True)
class Head:
    """One column: its cascode fingers, the most in one row, and its nets."""

    fingers: int
    fold: int
    ns: str
    nc: str
    swp: str
    swn: str


@dataclass(frozen=True)
class Sources:
    """The unit cell's source rows on top of its one head."""

    rows: int
    fingers: int
    gate: str


def tap_distance(w, below, above):
    """The farthest point of a diffusion of width w from the tap contacts below and above it, in nm."""
    t = min(max((w + above - below) / 2, 0), w)
    return min(t + below, w - t + above)


def row_distances(params, sources):
    """Each device's farthest distance from a tap as the rows are drawn, and the widest each may be."""
    gaps = {
        "switch": (SWITCH_STRIP_BELOW - CONTACT[1], SWITCH_STRIP_ABOVE + CONTACT[0]),
        "cascode": (STRIP_BELOW - CONTACT[1], STRIP_ABOVE + CONTACT[0]),
    }
    if sources:
        gaps["unit"] = (-CONTACT[1], STRIP_ABOVE + CONTACT[0])
    found = {}
    for name, (below, above) in gaps.items():
        widest = 2 * TAP_REACH - below - above - 1
        found[name] = (tap_distance(getattr(params, name).w, below, above), widest - widest % 10)
    return found


def check_taps(params, sources):
    """A message for the first device that tap strips on both sides would still leave out of LU.2's reach, or None."""
    for name, (distance, widest) in row_distances(params, sources).items():
        if distance >= TAP_REACH:
            w = getattr(params, name).w
            return (f"{name}.w = {w / 1000} um puts the middle of a unit_cell's {name} row {distance / 1000:.3f} um "
                    f"from a p-tap, past the {TAP_REACH / 1000} um that Magic checks for rule LU.2; "
                    f"the widest it may be is {widest / 1000} um")
    return None


def fold_rows(fingers, fold):
    """Cascode fingers in each row, bottom to top: full rows of fold, the rest on top."""
    rows = [fold] * (fingers // fold)
    if fingers % fold:
        rows.append(fingers % fold)
    return rows


def core_width(params, heads, sources=None):
    """The widest device row of any head."""
    switch = params.switch
    widths = [2 * mosfet.width(switch.l, switch.fingers) + SWITCH_GAP]
    widths += [mosfet.width(params.cascode.l, min(head.fold, head.fingers)) for head in heads]
    if sources:
        widths.append(mosfet.width(params.unit.l, sources.fingers))
    return snap10(max(widths))


def column_pitch(core, tiers):
    """SWP and NS lanes of each tier on the left, NC and the SWN lanes on the right, and a gap to the next column."""
    return (3 * tiers + 1) * LANE_PITCH + 2 * DEVICE_GAP + core


def snap10(value):
    return -(-value // 10) * 10


def mid(box):
    centre = (box.y0 + box.y1) // 2
    return centre - centre % 5


def centre_x(box):
    centre = (box.x0 + box.x1) // 2
    return centre - centre % 5


@dataclass
class Plan:
    """Heights in a tier, with the switch diffusion's top at 0."""

    cascode: list
    unit: list
    strips: list
    bottom: int
    top: int


def row_plan(params, cascode_rows, unit_rows):
    strips = [-params.switch.w - SWITCH_STRIP_BELOW, SWITCH_STRIP_ABOVE]
    cascode = []
    for _ in range(cascode_rows):
        cascode.append(strips[-1] + STRIP_BELOW)
        strips.append(cascode[-1] + params.cascode.w + STRIP_ABOVE)
    unit = []
    for _ in range(unit_rows):
        unit.append(strips[-1])
        strips.append(unit[-1] + params.unit.w + STRIP_ABOVE)
    return Plan(cascode, unit, strips, strips[0] + mosfet.TAP[0], strips[-1] + mosfet.TAP[1])


@dataclass
class Column:
    """Lane centres of a column and the heights its lanes must join."""

    swp: list
    ns: list
    nc: int
    swn: list
    core: int
    joins: dict = field(default_factory=dict)


def column_at(x, tiers, core):
    swp = [x + LANE // 2 + index * LANE_PITCH for index in range(tiers)]
    ns = [x + LANE // 2 + (tiers + index) * LANE_PITCH for index in range(tiers)]
    device = ns[-1] + LANE // 2 + DEVICE_GAP
    nc = device + core + DEVICE_GAP + LANE // 2
    swn = [nc + (index + 1) * LANE_PITCH for index in range(tiers)]
    return Column(swp, ns, nc, swn, device)


def flip(box, y_top):
    """A box of a device drawn with its diffusion from 0 up, turned over so that the diffusion ends at y_top."""
    return Box(box.x0, y_top - box.y1, box.x1, y_top - box.y0)


def upturned(cell, netlist, params, x, head):
    """The switch pair upside down, with its diffusion's top at 0, and each switch's terminals."""
    switch = params.switch
    scratch = Cell("switch_pair")
    width = mosfet.width(switch.l, switch.fingers)
    drawn = []
    for index, (drain, gate) in enumerate((("IOUTP", head.swp), ("IOUTN", head.swn))):
        drawn.append(mosfet.draw(scratch, "nfet", switch.w, switch.l, switch.fingers, x + index * (width + SWITCH_GAP), 0))
        for _ in range(switch.fingers):
            netlist.fet("nfet", drain, gate, head.nc, "VSS", switch.w, switch.l)
    for layer, box in scratch.shapes:
        cell.add(layer, flip(box, 0))
    return [mosfet.Terminals(*(flip(box, 0) for box in (t.diffusion, t.source_bar, t.drain_strap, t.gate_strip, t.gate_bar)))
            for t in drawn]


def draw_column(cell, netlist, params, plan, column, tier, head, sources=None):
    """One head in a tier drawn at height 0, with the heights at which its lanes join it."""
    cascode, unit = params.cascode, params.unit
    joins = column.joins

    # switch pair, upside down
    swp_terms, swn_terms = upturned(cell, netlist, params, column.core, head)
    bar = swp_terms.source_bar.union(swn_terms.source_bar)
    cell.add(tech.MET1, Box(bar.x0, bar.y0, column.nc + LANE // 2, bar.y1))
    via_stack(cell, column.nc, mid(bar), tech.MET1, tech.MET2)
    joins["nc"] = [mid(bar)]

    # switch gates out to their lanes
    swp, swn = column.swp[tier], column.swn[tier]
    strip = swp_terms.gate_strip
    cell.add(tech.MET1, Box(swp - LANE // 2, strip.y0, strip.x1, strip.y1))
    via_stack(cell, swp, mid(strip), tech.MET1, tech.MET2)
    strip = swn_terms.gate_strip
    cell.add(tech.MET1, Box(strip.x0, strip.y0, swn + LANE // 2, strip.y1))
    via_stack(cell, swn, mid(strip), tech.MET1, tech.MET2)
    joins["swp"] = mid(swp_terms.gate_strip)
    joins["swn"] = mid(swn_terms.gate_strip)

    # switch drains up to the buses, IOUTN on a stub above IOUTP's bus
    strap = swp_terms.drain_strap
    via_stack(cell, centre_x(strap), mid(strap), tech.MET2, tech.MET3)
    strap = swn_terms.drain_strap
    x, y = centre_x(strap), mid(strap) + BUS + tech.MET3_SPACE
    cell.add(tech.MET2, Box(x - LANE // 2, strap.y0, x + LANE // 2, y + tech.VIA2_WIDTH // 2))
    via_stack(cell, x, y, tech.MET2, tech.MET3)
    joins["buses"] = (mid(swp_terms.drain_strap), y)

    # folded cascode
    ns = column.ns[tier]
    joins["ns"] = []
    for row, fingers in zip(plan.cascode, fold_rows(head.fingers, head.fold)):
        terminals = mosfet.draw(cell, "nfet", cascode.w, cascode.l, fingers, column.core, row, strap_to=column.nc + LANE // 2)
        for _ in range(fingers):
            netlist.fet("nfet", head.nc, "VBC", head.ns, "VSS", cascode.w, cascode.l)
        source = terminals.source_bar
        cell.add(tech.MET1, Box(ns - LANE // 2, source.y0, source.x0 + tech.GRID, source.y1))
        via_stack(cell, ns, mid(source), tech.MET1, tech.MET2)
        joins["ns"].append(mid(source))
        joins["nc"].append(mid(terminals.drain_strap))

    # unit sources on top, for a unit cell
    if sources:
        for row in plan.unit:
            terminals = mosfet.draw(cell, "nfet", unit.w, unit.l, sources.fingers, column.core, row, strap_from=ns - LANE // 2)
            for _ in range(sources.fingers):
                netlist.fet("nfet", head.ns, sources.gate, "VSS", "VSS", unit.w, unit.l)
            joins["ns"].append(mid(terminals.drain_strap))


STRIP_HALF = (mosfet.GATE_STRIP[1] - mosfet.GATE_STRIP[0]) // 2


def gate_heights(params, rows, kind):
    """Centres of the gate strips of the cascode or unit rows."""
    w = params.cascode.w if kind == "cascode" else params.unit.w
    return [row + w + (mosfet.GATE_STRIP[0] + mosfet.GATE_STRIP[1]) // 2 for row in rows]


def draw_tier(netlist, params, plan, columns, heads, tiers, tier, right, spines, sources=None):
    """A tier's devices, strips and gate strips as a cell drawn at height 0."""
    cell = Cell("tier")
    for column, head in zip(columns, heads):
        draw_column(cell, netlist, params, plan, column, tier, head, sources)
    for reference in plan.strips:
        mosfet.draw_tap_bar(cell, "p", 0, right, reference)
    for kind, rows in (("cascode", plan.cascode), ("unit", plan.unit)):
        spine = spines.get(kind)
        for y in gate_heights(params, rows, kind):
            cell.add(tech.MET1, Box(0, y - STRIP_HALF, spine + LANE // 2, y + STRIP_HALF))
            via_stack(cell, spine, y, tech.MET1, tech.MET2)
    return cell


def build(name, params, heads, ports, width=None, sources=None):
    """Heads in as few tiers as keep the row within width, or one tier, with a netlist of their devices.

    Head i sits in tier i mod T, column i // T, so that the NS pins along the top edge and
    the SWP pins along the bottom come in the heads' order.
    """
    tiers = 1
    while True:
        cell, netlist, subcells = build_tiers(name, params, heads, ports, tiers, sources)
        box = cell.bbox()
        if width is None or box.width <= width:
            return cell, netlist, subcells
        if tiers >= len(heads):
            raise HeadError(f"{name}: one head's column with its ring is {box.width / 1000} um wide, "
                            f"wider than the {width / 1000} um it must fit")
        tiers += 1


def build_tiers(name, params, heads, ports, tiers, sources=None):
    cell = Cell(name, ports=list(ports))
    netlist = Subckt(name, list(ports))
    ring = params.ring
    core = core_width(params, heads, sources)
    pitch = column_pitch(core, tiers)
    slots = math.ceil(len(heads) / tiers)
    rows = max(len(fold_rows(head.fingers, head.fold)) for head in heads)
    plan = row_plan(params, rows, sources.rows if sources else 0)

    # spines right of the last column: VBC, then VBN for a unit cell
    spines = {"cascode": slots * pitch + LANE // 2}
    if sources:
        spines["unit"] = spines["cascode"] + LANE_PITCH
    right = max(spines.values()) + LANE // 2

    # tiers, bottom up, each in its ring
    margin = guard_ring.outer_margin(ring)
    content = Box(0, plan.bottom, right, plan.top)
    inner = guard_ring.inner_box(content, ring)
    step = inner.height + 2 * margin + TIER_GAP
    ring_cell, ring_netlist = guard_ring.build(f"guard_ring_{name}", inner.width, inner.height, ring)
    placed = []
    for tier in range(tiers):
        members = heads[tier::tiers]
        columns = [column_at(slot * pitch, tiers, core) for slot in range(len(members))]
        drawn = draw_tier(netlist, params, plan, columns, members, tiers, tier, right, spines, sources)
        lift = tier * step
        for layer, box in drawn.shapes:
            cell.add(layer, box.moved(0, lift))
        cell.place(ring_cell, f"ring{tier}" if tiers > 1 else "ring", inner.x0, inner.y0 + lift)
        for reference in plan.strips:
            bar = Box(inner.x0 - ring.width // 2, reference + mosfet.ROW_BAR[0] + lift, inner.x1 + ring.width // 2, reference + mosfet.ROW_BAR[1] + lift)
            cell.add(tech.MET1, bar)
        placed.append((lift, columns, members))
    bottom = inner.y0 - margin
    top = inner.y1 + margin + (tiers - 1) * step
    left = inner.x0 - margin

    # lanes: NS up to the top edge, NC within its head, SWP and SWN down to the bottom edge
    for tier, (lift, columns, members) in enumerate(placed):
        for column, head in zip(columns, members):
            joins = column.joins
            ns, swp, swn = column.ns[tier], column.swp[tier], column.swn[tier]
            low = min(joins["ns"]) + lift
            if head.ns in ports:
                lane(cell, ns, low - PAD, top)
                cell.label(head.ns, tech.MET2, Box(ns - LANE // 2, top - PIN, ns + LANE // 2, top), port=True)
            else:
                lane(cell, ns, low - PAD, max(joins["ns"]) + lift + PAD)
            lane(cell, column.nc, min(joins["nc"]) + lift - PAD, max(joins["nc"]) + lift + PAD)
            for x, net, y in ((swp, head.swp, joins["swp"]), (swn, head.swn, joins["swn"])):
                lane(cell, x, bottom, y + lift + PAD)
                cell.label(net, tech.MET2, Box(x - LANE // 2, bottom, x + LANE // 2, bottom + PIN), port=True)

    # gate spines up to the top edge
    for kind, net in (("cascode", "VBC"), ("unit", sources.gate if sources else None)):
        if kind not in spines:
            continue
        x = spines[kind]
        rows = plan.cascode if kind == "cascode" else plan.unit
        lane(cell, x, min(gate_heights(params, rows, kind)) - PAD, top)
        cell.label(net, tech.MET2, Box(x - LANE // 2, top - PIN, x + LANE // 2, top), port=True)

    # buses, out past the ring on the left and joined there when there are tiers above
    p_end = left - JOIN_GAP - JOIN_PITCH - LANE // 2 if tiers > 1 else left - PIN
    n_end = left - JOIN_GAP - LANE // 2 if tiers > 1 else left - PIN
    p_heights, n_heights = [], []
    for lift, columns, _ in placed:
        p_y, n_y = (y + lift for y in columns[0].joins["buses"])
        cell.add(tech.MET3, Box(p_end, p_y - BUS // 2, right, p_y + BUS // 2))
        cell.add(tech.MET3, Box(n_end, n_y - BUS // 2, right, n_y + BUS // 2))
        p_heights.append(p_y)
        n_heights.append(n_y)
    if tiers > 1:
        for x, heights in ((p_end + LANE // 2, p_heights), (n_end + LANE // 2, n_heights)):
            lane(cell, x, min(heights) - 140, max(heights) + 140)
            for y in heights:
                via_stack(cell, x, y, tech.MET2, tech.MET3)
    cell.label("IOUTP", tech.MET3, Box(p_end, p_heights[0] - BUS // 2, p_end + PIN, p_heights[0] + BUS // 2), port=True)
    cell.label("IOUTN", tech.MET3, Box(n_end, n_heights[0] - BUS // 2, n_end + PIN, n_heights[0] + BUS // 2), port=True)

    guard_ring.port_patches(cell, inner, ring)
    return cell, netlist, [(ring_cell, ring_netlist)]


def lane(cell, x, low, high):
    cell.add(tech.MET2, Box(x - LANE // 2, low, x + LANE // 2, high))
