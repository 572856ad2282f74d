"""Common-centroid array of unit nfets with a full ring of dummy units."""

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import via_stack
from embra.geometry import Box, Cell
from embra.netlist import Subckt

ZONE = 250                    # centre of a gate or drain stub, outside the diffusion
STUB_WIDTH = 370              # metal 2 stub, wide enough for via2's metal 2 rule
SLOT_GAP = 1010               # two stubs and metal 2 space between neighbouring diffusions
ROW_GAP = 500
TRACK_PITCH = 700
TRACK_WIDTH = 340
SPINE_GAP = 800
SPINE_PITCH = 700


def pitches(unit, grid):
    """Column and row pitch of the units, each row tall enough for G and the drain track of every segment in it."""
    tracks_needed = 1 + max(len({value for value in row if value}) for row in grid)
    pitch_x = mosfet.width(unit.l, unit.fingers) + SLOT_GAP
    pitch_y = max(mosfet.height(unit.w) + ROW_GAP, tracks_needed * TRACK_PITCH + ROW_GAP)
    return pitch_x, pitch_y


def ports_of(counts):
    return ["G"] + [f"D{segment}" for segment in sorted(counts)] + ["VSS", "VDD"]


def build(name, params, grid, counts):
    unit = params.unit
    ports = ports_of(counts)
    cell = Cell(name, ports=list(ports))
    netlist = Subckt(name, list(ports))
    rows, columns = len(grid) + 2, len(grid[0]) + 2
    device_width = mosfet.width(unit.l, unit.fingers)
    pitch_x, pitch_y = pitches(unit, grid)

    # segment of every position, with None for the dummy ring and 0 for spares
    def segment_at(row, column):
        if row in (0, rows - 1) or column in (0, columns - 1):
            return None
        return grid[rows - 2 - row][column - 1]

    spine_nets = ["G"] + [f"D{segment}" for segment in sorted(counts)]
    array_right = (columns - 1) * pitch_x + device_width + ZONE + STUB_WIDTH
    spine_x = {net: array_right + SPINE_GAP + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    span = {net: [] for net in spine_nets}

    for row in range(rows):
        origin_y = row * pitch_y - mosfet.BOTTOM
        segments_here = sorted({segment_at(row, column) for column in range(columns)} - {None, 0})
        row_nets = (["G"] if segments_here else []) + [f"D{segment}" for segment in segments_here]
        track_y = {}
        first = origin_y + unit.w // 2 - (len(row_nets) - 1) * TRACK_PITCH // 2
        first -= first % 5
        for index, net in enumerate(row_nets):
            track_y[net] = first + index * TRACK_PITCH

        for column in range(columns):
            origin_x = column * pitch_x
            segment = segment_at(row, column)
            dummy = segment in (None, 0)
            gate_x = origin_x - ZONE
            drain_x = origin_x + device_width + ZONE
            terminals = mosfet.draw(
                cell, "nfet", unit.w, unit.l, unit.fingers, origin_x, origin_y,
                strap_from=gate_x - STUB_WIDTH // 2 if dummy else None,
                strap_to=None if dummy else drain_x + STUB_WIDTH // 2,
            )
            strip = terminals.gate_strip
            cell.add(tech.MET1, Box(gate_x - mosfet.STRAP_PAST_VIA, strip.y0, strip.x0 + tech.GRID, strip.y1))
            strip_y = (strip.y0 + strip.y1) // 2
            if dummy:
                bar = terminals.source_bar
                bar_y = (bar.y0 + bar.y1) // 2
                via_stack(cell, gate_x, strip_y, tech.MET1, tech.MET2)
                via_stack(cell, gate_x, bar_y, tech.MET1, tech.MET2)
                cell.add(tech.MET2, Box(gate_x - STUB_WIDTH // 2, bar_y - mosfet.COLUMN_HALF, gate_x + STUB_WIDTH // 2, strip_y + mosfet.COLUMN_HALF))
                for _ in range(unit.fingers):
                    netlist.fet("nfet", "VSS", "VSS", "VSS", "VSS", unit.w, unit.l)
                continue
            drain_net = f"D{segment}"
            via_stack(cell, gate_x, strip_y, tech.MET1, tech.MET2)
            stub(cell, gate_x, strip_y, track_y["G"])
            strap = terminals.drain_strap
            strap_y = (strap.y0 + strap.y1) // 2
            stub(cell, drain_x, strap_y, track_y[drain_net])
            for _ in range(unit.fingers):
                netlist.fet("nfet", drain_net, "G", "VSS", "VSS", unit.w, unit.l)

        # row tap under the source bars, run into the ring later
        mosfet.draw_tap_bar(cell, "p", -ZONE - STUB_WIDTH, array_right, origin_y)

        # tracks on metal 3 to the spines
        for net, y in track_y.items():
            cell.add(tech.MET3, Box(-ZONE - STUB_WIDTH, y - TRACK_WIDTH // 2, spine_x[net] + 200, y + TRACK_WIDTH // 2))
            via_stack(cell, spine_x[net], y, tech.MET2, tech.MET3)
            span[net].append(y)

    # spines on metal 2, carrying the port labels
    for net in spine_nets:
        x = spine_x[net]
        spine = Box(x - STUB_WIDTH // 2, min(span[net]) - 200, x + STUB_WIDTH // 2, max(span[net]) + 200)
        cell.label(net, tech.MET2, spine, port=True)

    # guard ring, with every row's tap bar run into its p+ side
    content = cell.bbox()
    inner, ring_cell, ring_netlist = guard_ring.around(cell, content, params.ring, f"guard_ring_{name}")
    half = params.ring.width // 2
    for row in range(rows):
        origin_y = row * pitch_y - mosfet.BOTTOM
        cell.add(tech.PTAP, Box(inner.x0 - half, origin_y + mosfet.TAP[0], inner.x1 + half, origin_y + mosfet.TAP[1]))
        cell.add(tech.LI, Box(inner.x0 - half, origin_y + mosfet.ROW_BAR[0] + 45, inner.x1 + half, origin_y + mosfet.ROW_BAR[1] - 45))
        cell.add(tech.MET1, Box(inner.x0 - half, origin_y + mosfet.ROW_BAR[0], inner.x1 + half, origin_y + mosfet.ROW_BAR[1]))
    guard_ring.port_patches(cell, inner, params.ring)
    return cell, netlist, [(ring_cell, ring_netlist)]


def stub(cell, x, from_y, to_y):
    """A metal 2 stub from a terminal up or down to a metal 3 track."""
    low, high = sorted((from_y, to_y))
    reach = tech.VIA2_WIDTH // 2
    cell.add(tech.MET2, Box(x - STUB_WIDTH // 2, low - reach, x + STUB_WIDTH // 2, high + reach))
    via_stack(cell, x, to_y, tech.MET2, tech.MET3)
