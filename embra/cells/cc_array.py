"""Common-centroid array of unit nfets with rings of dummy units and a VSS mesh on metal 1 and metal 2."""

from dataclasses import dataclass

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import via_stack
from embra.geometry import Box, Cell
from embra.netlist import Subckt

ZONE = 250                    # centre of a VSS strap or drain stub, outside the diffusion
STUB_WIDTH = 370              # metal 2 stub or strap, wide enough for via2's metal 2 rule
SLOT_GAP = 1010               # a drain stub, a VSS strap and metal 2 space between neighbouring diffusions
ROW_GAP = 500
TRACK_PITCH = 700
TRACK_WIDTH = 340
SPINE_GAP = 800
SPINE_PITCH = 700
WIDE_SPACE = 280              # met2.3b, from metal 2 wider than 3 um
VIA_REGION_SPACE = 60         # via.2 less twice via.4a, between two of Magic's via1 regions


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """Names and placement of the array's nets.

    drains maps each segment to its drain net, order lists the segments of the spines from
    left to right, and pins is "right" for labels on the spines or "bottom" for spines run
    down through the ring to labels on the bottom edge. ring is "double" for the p+ ring
    inside an n-well ring on VDD, or "p" for the p+ ring alone. dummy_rings counts the rings
    of dummy units around the map.
    """
    gate: str = "G"
    drains: tuple = ()
    order: tuple = ()
    ports: tuple = ()
    pins: str = "right"
    ring: str = "double"
    dummy_rings: int = 1


def default_plan(counts):
    segments = tuple(sorted(counts))
    drains = tuple((segment, f"D{segment}") for segment in segments)
    return Plan(drains=drains, order=segments, ports=tuple(ports_of(counts)))


def pitches(unit, grid):
    """Column and row pitch of the units, each row tall enough for G above the unit and the drain track of every segment in it."""
    tracks_needed = 1 + max(len({value for value in row if value}) for row in grid)
    pitch_x = mosfet.width(unit.l, unit.fingers) + SLOT_GAP
    pitch_y = max(mosfet.height(unit.w) + ROW_GAP, tracks_needed * TRACK_PITCH + ROW_GAP)
    return pitch_x, pitch_y


def ports_of(counts):
    return ["G"] + [f"D{segment}" for segment in sorted(counts)] + ["VSS", "VDD"]


def check_plan(plan, grid, counts):
    segments = {value for row in grid for value in row if value}
    drains = dict(plan.drains)
    if set(drains) != set(counts) or not segments <= set(counts):
        raise ArrayError(f"the plan names drains of segments {sorted(drains)}, where the map has {sorted(counts)}")
    if sorted(plan.order) != sorted(counts):
        raise ArrayError(f"the spine order {list(plan.order)} must name each of the segments {sorted(counts)} once")
    if plan.pins not in ("right", "bottom") or plan.ring not in ("double", "p"):
        raise ArrayError(f"pins {plan.pins!r} must be right or bottom, and ring {plan.ring!r} double or p")
    needed = {plan.gate, "VSS", *drains.values()} | ({"VDD"} if plan.ring == "double" else set())
    if set(plan.ports) != needed or len(plan.ports) != len(needed):
        raise ArrayError(f"the ports {' '.join(plan.ports)} must be {' '.join(sorted(needed))}, each once")
    if not isinstance(plan.dummy_rings, int) or plan.dummy_rings < 1:
        raise ArrayError(f"the array needs at least one ring of dummy units, not {plan.dummy_rings!r}")
    return drains


def build(name, params, grid, counts, plan=None):
    plan = plan or default_plan(counts)
    drains = check_plan(plan, grid, counts)
    unit = params.unit
    cell = Cell(name, ports=list(plan.ports))
    netlist = Subckt(name, list(plan.ports))
    rings = plan.dummy_rings
    rows, columns = len(grid) + 2 * rings, len(grid[0]) + 2 * rings
    device_width = mosfet.width(unit.l, unit.fingers)
    pitch_x, pitch_y = pitches(unit, grid)
    gate = plan.gate

    # segment of every position, with None for the dummy rings and 0 for spares
    def segment_at(row, column):
        if min(row, column) < rings or row >= rows - rings or column >= columns - rings:
            return None
        return grid[rows - 1 - rings - row][column - rings]

    spine_nets = [gate] + [drains[segment] for segment in plan.order]
    left = -ZONE - STUB_WIDTH
    array_right = (columns - 1) * pitch_x + device_width + ZONE + STUB_WIDTH
    spine_x = {net: array_right + SPINE_GAP + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    span = {net: [] for net in spine_nets}
    bars = []

    for row in range(rows):
        origin_y = row * pitch_y - mosfet.BOTTOM
        strip_y = origin_y + unit.w + (mosfet.GATE_STRIP[0] + mosfet.GATE_STRIP[1]) // 2
        bar_y = origin_y + (mosfet.ROW_BAR[0] + mosfet.ROW_BAR[1]) // 2
        segments_here = sorted({segment_at(row, column) for column in range(columns)} - {None, 0})

        # G runs above the units, and the drain tracks below it, so that no gate stub enters a column gap.
        track_y = {gate: strip_y} if segments_here else {}
        for index, segment in enumerate(segments_here, 1):
            track_y[drains[segment]] = strip_y - index * TRACK_PITCH

        for column in range(columns):
            origin_x = column * pitch_x
            segment = segment_at(row, column)
            dummy = segment in (None, 0)
            strap_x = origin_x - ZONE

            # The last column sits under the frame, whose wide metal 2 must keep 0.28 um from the drain stubs beside it.
            if column == columns - 1:
                strap_x += WIDE_SPACE - tech.MET2_SPACE
            drain_x = origin_x + device_width + ZONE
            terminals = mosfet.draw(
                cell, "nfet", unit.w, unit.l, unit.fingers, origin_x, origin_y,
                strap_from=strap_x - STUB_WIDTH // 2 if dummy else None,
                strap_to=None if dummy else drain_x + STUB_WIDTH // 2,
            )
            strip = terminals.gate_strip
            via_stack(cell, strap_x, bar_y, tech.MET1, tech.MET2)
            if dummy:
                cell.add(tech.MET1, Box(strap_x - mosfet.STRAP_PAST_VIA, strip.y0, strip.x0 + tech.GRID, strip.y1))
                via_stack(cell, strap_x, strip_y, tech.MET1, tech.MET2)
                for _ in range(unit.fingers):
                    netlist.fet("nfet", "VSS", "VSS", "VSS", "VSS", unit.w, unit.l)
                continue
            drain_net = drains[segment]
            via_stack(cell, (strip.x0 + strip.x1) // 2 // tech.GRID * tech.GRID, strip_y, tech.MET1, tech.MET3)
            strap = terminals.drain_strap
            stub(cell, drain_x, (strap.y0 + strap.y1) // 2, track_y[drain_net])
            for _ in range(unit.fingers):
                netlist.fet("nfet", drain_net, gate, "VSS", "VSS", unit.w, unit.l)

        # row tap under the source bars, run into the ring later
        bars.append(mosfet.draw_tap_bar(cell, "p", left, array_right, origin_y))

        # tracks on metal 3 to the spines
        for net, y in track_y.items():
            cell.add(tech.MET3, Box(left, y - TRACK_WIDTH // 2, spine_x[net] + 200, y + TRACK_WIDTH // 2))
            via_stack(cell, spine_x[net], y, tech.MET2, tech.MET3)
            span[net].append(y)

    # VSS straps on metal 2 in every column gap, from the lowest row's bar to the highest row's gate strip;
    # the frame takes the last one's place
    bottom_y = bars[0].y0
    top_y = (rows - 1) * pitch_y - mosfet.BOTTOM + unit.w + mosfet.GATE_STRIP[1] + 100
    for column in range(columns - 1):
        strap_x = column * pitch_x - ZONE
        cell.add(tech.MET2, Box(strap_x - STUB_WIDTH // 2, bottom_y, strap_x + STUB_WIDTH // 2, top_y))

    # spines on metal 2
    spines = {}
    for net in spine_nets:
        x = spine_x[net]
        spines[net] = cell.add(tech.MET2, Box(x - STUB_WIDTH // 2, min(span[net]) - 200, x + STUB_WIDTH // 2, max(span[net]) + 200))

    # guard ring, with every row's tap bar run into its p+ side
    content = cell.bbox()
    half = params.ring.width // 2
    inner, ring_cell, ring_netlist = guard_ring.around(cell, content, params.ring, f"guard_ring_{name}", p_alone=plan.ring == "p")
    for row in range(rows):
        origin_y = row * pitch_y - mosfet.BOTTOM
        cell.add(tech.PTAP, Box(inner.x0 - half, origin_y + mosfet.TAP[0], inner.x1 + half, origin_y + mosfet.TAP[1]))
        cell.add(tech.LI, Box(inner.x0 - half, origin_y + mosfet.ROW_BAR[0] + 45, inner.x1 + half, origin_y + mosfet.ROW_BAR[1] - 45))
        cell.add(tech.MET1, Box(inner.x0 - half, origin_y + mosfet.ROW_BAR[0], inner.x1 + half, origin_y + mosfet.ROW_BAR[1]))

    frame(cell, inner, params.ring.width, columns, pitch_x, rows, pitch_y, unit, bars, array_right)

    # port labels
    if plan.pins == "right":
        for net in spine_nets:
            cell.label(net, tech.MET2, spines[net], port=True)
    else:
        edge = inner.y0 - (params.ring.width if plan.ring == "p" else guard_ring.outer_margin(params.ring))
        for net in spine_nets:
            spine = spines[net]
            cell.add(tech.MET2, Box(spine.x0, edge, spine.x1, spine.y1))
            cell.label(net, tech.MET2, Box(spine.x0, edge, spine.x1, edge + params.ring.width), port=True)
    if plan.ring == "double":
        guard_ring.port_patches(cell, inner, params.ring)
    else:
        centre = (inner.x0 + array_right) // 2 // tech.GRID * tech.GRID
        cell.label("VSS", tech.MET2, Box(centre - params.ring.width, inner.y0 - params.ring.width, centre + params.ring.width, inner.y0), port=True)
    return cell, netlist, [(ring_cell, ring_netlist)]


def frame(cell, inner, width, columns, pitch_x, rows, pitch_y, unit, bars, array_right):
    """Metal 2 over the outer ring of dummy units and the ring's left, bottom and top sides, on vias to both.

    Only VSS lies on metal 2 there, so the frame can be solid. It stops short of the spines
    on the right, where the row bars alone reach the ring. Metal 2 wider than 3 um keeps
    0.28 um from any other metal 2 (met2.3b), so the left side ends that far short of the
    next strap, and the right side begins that far past the drain stubs beside it.
    """
    outer = inner.grow(width)
    first_strap = pitch_x - ZONE - STUB_WIDTH // 2 - WIDE_SPACE
    last_strap = (columns - 1) * pitch_x - SLOT_GAP + ZONE + STUB_WIDTH // 2 + WIDE_SPACE
    top_row = (rows - 1) * pitch_y - mosfet.BOTTOM
    low = unit.w + mosfet.GATE_STRIP[1] + 100 - mosfet.BOTTOM
    cell.add(tech.MET2, Box(outer.x0, outer.y0, first_strap, outer.y1))
    cell.add(tech.MET2, Box(last_strap, outer.y0, array_right, outer.y1))
    cell.add(tech.MET2, Box(outer.x0, outer.y0, array_right, low))
    cell.add(tech.MET2, Box(outer.x0, top_row + mosfet.ROW_BAR[0], array_right, outer.y1))

    # vias onto the ring's metal 1 and every row bar under the frame
    reach = tech.VIA1_WIDTH // 2
    middle_x = inner.x0 - width // 2
    cell.add(tech.VIA1, Box(middle_x - reach, inner.y0, middle_x + reach, inner.y1))
    for y in (inner.y0 - width // 2, inner.y1 + width // 2):
        cell.add(tech.VIA1, Box(outer.x0 + width, y - reach, array_right - tech.MET_OVER_VIA1_END, y + reach))
    # Magic cuts each via region on its own, so the bars' vias keep clear of the ring's.
    bar_start = max(inner.x0 + tech.MET_OVER_VIA1_END, middle_x + reach + VIA_REGION_SPACE)
    for bar in bars:
        cell.add(tech.VIA1, Box(bar_start, bar.y0, first_strap - tech.MET_OVER_VIA1_END, bar.y1))
        cell.add(tech.VIA1, Box(last_strap + tech.MET_OVER_VIA1_END, bar.y0, array_right - tech.MET_OVER_VIA1_END, bar.y1))


def stub(cell, x, from_y, to_y):
    """A metal 2 stub from a terminal up or down to a metal 3 track."""
    low, high = sorted((from_y, to_y))
    reach = tech.VIA2_WIDTH // 2
    cell.add(tech.MET2, Box(x - STUB_WIDTH // 2, low - reach, x + STUB_WIDTH // 2, high + reach))
    via_stack(cell, x, to_y, tech.MET2, tech.MET3)
