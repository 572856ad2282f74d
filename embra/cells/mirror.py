"""Bias of the DAC: the cascoded reference stack that sets VBN, and the VBC branch fed through a pfet mirror.

Every nfet row stands on a p+ tap strip, and the rows pack side by side into shelves
that fill the cell's width. The pfets form one block in an n-well ring of their own.
Two shelves share a channel of metal 2 tracks between them, and each terminal reaches
its net's track on a metal 3 jumper. Where there is more than one channel, the tracks
of a net meet on a metal 3 spine at the right.

The DAC's bias strip is the same drawing without the reference sources, which stand
in the DAC's source array. Its signal ports are spines that run the height of the
strip, and its supplies leave the guard ring to the left on metal 2.
"""

from dataclasses import dataclass, replace

from embra import tech
from embra.cells import guard_ring, mosfet
from embra.cells.routing import extend, via_stack
from embra.geometry import Box, Cell, centred
from embra.netlist import Subckt
from embra.params import ParameterError

PORTS = ["VBN", "VBC", "VSS", "VDD"]
DIRECTIONS = {"VBN": "in", "VBC": "out"}
SUPPLIES = ("VSS", "VDD")
NETS = ["VBN", "NR", "VBC", "NB", "PD", "VDD"]
BIAS_PORTS = ["VBN", "VBC", "NR", "VSS", "VDD"]
REFERENCE_SOURCE = ("VSS", "NR", "VBN")

ROW_GAP = 500
ROW_ORIGIN = -mosfet.TAP[0]
TAP_STRIP = mosfet.ROW_BAR[1] - mosfet.ROW_BAR[0] + tech.MET1_SPACE
WELL_RISE = mosfet.TAP[1] - mosfet.TAP[0] + guard_ring.PTAP_TO_NWELL
ITEM_GAP = 500
PIN_GAP = 500
JUMPER_PITCH = 800
JUMPER_WIDTH = 400
PAD = (tech.VIA2_WIDTH + 2 * tech.MET3_OVER_VIA2) // 2
TRACK_PAD = (tech.VIA2_WIDTH + 2 * tech.MET2_OVER_VIA2_END) // 2
CHANNEL_GAP = 200
TRACK_WIDTH = 300
TRACK_PITCH = 650
SHELF_GAP = 200
STACK_GAP = 400
SPINE_GAP = 1000
SPINE_PITCH = 800
SPINE_WIDTH = 400
PACKING_STEP = 1000
SUPPLY_WIDTH = 400
SUPPLY_PITCH = 1000

# The bias strip stands between the source array and the switch row, and the array
# is about 150 um wide. A set that gives no width asks for this, or for the least
# width that holds its widest row where that is more.
DEFAULT_WIDTH = 150000

# Every row has a tap directly below it. A device wider than STRIPE is drawn as
# several rows, so that no diffusion lies further than 15 um from a tap (LU.2, LU.3).
STRIPE = tech.TAP_DISTANCE - 1000


@dataclass(frozen=True)
class Face:
    """What a drawing shows the level above: its ports, the nets on spines however few
    their channels, and whether the supplies leave to the left."""
    ports: tuple
    spines: tuple = ()
    supplies_left: bool = False


MIRROR = Face(tuple(PORTS))
BIAS = Face(tuple(BIAS_PORTS), spines=("VBN", "NR", "VBC"), supplies_left=True)


@dataclass
class Item:
    """A row or the pfet block, drawn with its shelf's tap strip at y = 0 and its left edge at x = 0."""
    cell: Cell
    jumpers: list
    well: Box = None

    def __post_init__(self):
        outline = self.cell.bbox()
        self.width, self.height = snap10(outline.x1), outline.y1


@dataclass
class Floorplan:
    cell: Cell
    ring: tuple
    shelves: tuple
    width: int
    height: int


@dataclass
class Placed:
    """A shelf's items with their left edges, on the baseline y."""
    offsets: list
    y: int
    top: int
    jumpers: list
    well: Box


def build(name, params, options):
    nfet_rows, pfet_rows = device_rows(params, options)
    netlist = device_netlist(name, nfet_rows, pfet_rows, PORTS)
    plans, well_ring = floorplans(name, params.ring, nfet_rows, pfet_rows, MIRROR)
    least = min(plan.width for plan in plans)
    width = options["width"]
    if width is None:
        width = max(DEFAULT_WIDTH, least)
    if width < least:
        raise ParameterError(
            f"{params.source}: {name}.width = {width / 1000} um is under {least / 1000} um, "
            "the least that holds its widest row with its rings and spines"
        )
    plan = choose(plans, width)
    return plan.cell, netlist, [well_ring, plan.ring]


def bias_layout(name, params, options, width, widen=False):
    """The DAC's bias strip, no wider than width, with its netlist and its rings. With widen, a width
    under the least that the strip can take gives the least instead."""
    nfet_rows, pfet_rows = bias_rows(params, options)
    netlist = device_netlist(name, nfet_rows, pfet_rows, BIAS_PORTS)
    plans, well_ring = floorplans(name, params.ring, nfet_rows, pfet_rows, BIAS)
    least = min(plan.width for plan in plans)
    if width < least and widen:
        width = least
    if width < least:
        raise ParameterError(
            f"{params.source}: the block leaves {name} {width / 1000} um of width, under {least / 1000} um, "
            "the least that holds its widest row with its rings and spines"
        )
    plan = choose(plans, width)
    return plan.cell, netlist, [well_ring, plan.ring]


def floorplans(name, ring, nfet_rows, pfet_rows, face):
    """A floorplan for every packing of the rows, and the pfet block's ring."""
    items = [nfet_item(size, fingers, nets) for size, fingers, nets in nfet_rows]
    block, well_ring = pfet_block(name, ring, pfet_rows)
    items.append(block)
    return [assemble(name, ring, items, shelves, face) for shelves in packings(items)], well_ring


def device_netlist(name, nfet_rows, pfet_rows, ports):
    netlist = Subckt(name, list(ports))
    for kind, rows in (("nfet", nfet_rows), ("pfet", pfet_rows)):
        body = "VSS" if kind == "nfet" else "VDD"
        for size, fingers, (source, drain, gate) in rows:
            for _ in range(fingers):
                netlist.fet(kind, drain, gate, source, body, size.w, size.l)
    return netlist


def bias_netlist(name, params, options):
    """The mirror without its reference sources, which a block places in its source array and joins at NR."""
    nfet_rows, pfet_rows = bias_rows(params, options)
    return device_netlist(name, nfet_rows, pfet_rows, BIAS_PORTS)


def bias_rows(params, options):
    nfet_rows, pfet_rows = device_rows(params, options)
    return [row for row in nfet_rows if row[2] != REFERENCE_SOURCE], pfet_rows


def device_rows(params, options):
    """The nfet and pfet rows, each as size, fingers and the nets of source, drain and gate."""
    unit, cascode = params.unit, params.cascode
    reference, copy, rows = options["reference"], options["copy"], options["rows"]
    pfet, branch, decoupling = options["pfet"], options["branch"], options["decoupling"]
    per_row = reference // rows

    nfets = [(decoupling, decoupling.fingers, ("VSS", "VSS", "VBN"))]
    nfets += [(unit, per_row * unit.fingers, REFERENCE_SOURCE) for _ in range(rows)]
    nfets += [(cascode, per_row * cascode.fingers, ("NR", "VBN", "VBC")) for _ in range(rows)]
    nfets += [
        (unit, copy * unit.fingers, ("VSS", "PD", "VBN")),
        (branch, branch.fingers, ("VSS", "NB", "VBC")),
        (cascode, copy * cascode.fingers, ("NB", "VBC", "VBC")),
        (decoupling, decoupling.fingers, ("VSS", "VSS", "VBC")),
    ]
    pfets = [
        (pfet, pfet.fingers, ("VDD", "VBC", "PD")),
        (pfet, pfet.fingers, ("VDD", "PD", "PD")),
    ]
    return stripes(nfets), stripes(pfets)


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


def nfet_item(size, fingers, nets):
    """One nfet row on its tap strip; a row whose source is not on the strip stands a strip higher."""
    cell = Cell("row")
    source, drain, gate = nets
    origin = ROW_ORIGIN
    if source not in SUPPLIES:
        mosfet.draw_tap_bar(cell, "p", 0, mosfet.width(size.l, fingers), ROW_ORIGIN)
        origin += TAP_STRIP
    terminals = mosfet.draw(cell, "nfet", size.w, size.l, fingers, 0, origin, tap=source in SUPPLIES)

    bands = [(gate, tech.MET1, terminals.gate_strip)]
    if drain == source:
        tie_drains(cell, size, fingers, origin)
    else:
        bands.append((drain, tech.MET2, terminals.drain_strap))
    if source not in SUPPLIES:
        bands.append((source, tech.MET1, terminals.source_bar))
    return Item(cell, pins(cell, bands, terminals.diffusion.x1))


def pfet_block(name, ring, rows):
    """Output and diode pfets side by side, row by row, in an n-well ring whose tap bars run under every row."""
    cell = Cell("pfets")
    half = len(rows) // 2
    origins, y = [], 0
    for size, _, _ in rows[:half]:
        origins.append(y - mosfet.BOTTOM)
        y = origins[-1] + size.w + mosfet.top_above_w("pfet") + ROW_GAP

    # output column, then the diode column right of its pins
    jumpers = {}
    x = 0
    for column in (rows[:half], rows[half:]):
        for origin, (size, fingers, (_, drain, gate)) in zip(origins, column):
            terminals = mosfet.draw(cell, "pfet", size.w, size.l, fingers, x, origin, tap=True)
            bands = [(drain, tech.MET2, terminals.drain_strap), (gate, tech.MET1, terminals.gate_strip)]
            for net, jumper_x, low, high in pins(cell, bands, terminals.diffusion.x1):
                before = jumpers.get((net, jumper_x), (low, high))
                jumpers[(net, jumper_x)] = (min(low, before[0]), max(high, before[1]))
        x = snap10(cell.bbox().x1 + ITEM_GAP)

    # n-well ring, with the tap bars of the rows run into its n+ tap
    well_inner, well, ring_cell, ring_netlist = guard_ring.nwell_around(cell, cell.bbox(), ring, f"guard_ring_{name}_nwell")
    for origin in origins:
        run_tap_bar(cell, tech.NTAP, well_inner.x0 - ring.width // 2, well_inner.x1 + ring.width // 2, origin)

    # VDD leaves from both left corners of the ring, clear of every pin
    corner = ring.width // 2
    vdd_x = well_inner.x0 - corner
    vdd_x -= vdd_x % 5
    corners = []
    for y in (well_inner.y0 - corner, well_inner.y1 + corner):
        corners.append(y - y % 5)
        via_stack(cell, vdd_x, corners[-1], tech.MET1, tech.MET3)
    jumpers[("VDD", vdd_x)] = tuple(corners)

    # the block moved so that its n-well stands WELL_RISE above the strip
    dx, dy = -well.x0, WELL_RISE - well.y0
    moved = Cell("pfets")
    place_copy(moved, cell, dx, dy)
    placed = [(net, x + dx, low + dy, high + dy) for (net, x), (low, high) in jumpers.items()]
    return Item(moved, placed, well.moved(dx, dy)), (ring_cell, ring_netlist)


def pins(cell, bands, right):
    """Via stacks up to metal 3 for each net's bands, over the device or in a pin column right of it.

    Returns each net's jumper place and its lowest and highest via.
    """
    nets = [net for net in NETS if any(band[0] == net for band in bands)]
    places = over_device(nets, bands)
    if places is None:
        places = {net: right + PIN_GAP + index * JUMPER_PITCH for index, net in enumerate(nets)}

    jumpers = []
    for net in nets:
        x = places[net]
        centres = []
        for band_net, layer, box in bands:
            if band_net != net:
                continue
            if x + JUMPER_WIDTH // 2 > box.x1:
                extend(cell, layer, box, x + JUMPER_WIDTH // 2)
            centre = (box.y0 + box.y1) // 2
            centre -= centre % 5
            via_stack(cell, x, centre, layer, tech.MET3)
            centres.append(centre)
        jumpers.append((net, x, min(centres), max(centres)))
    return jumpers


def over_device(nets, bands):
    """A place for each net's jumper within all of its bands, a jumper pitch apart, or None."""
    places = {}
    for net in nets:
        boxes = [box for band_net, _, box in bands if band_net == net]
        low = max(box.x0 for box in boxes) + JUMPER_WIDTH // 2
        x = min(box.x1 for box in boxes) - JUMPER_WIDTH // 2
        x -= x % 10
        for taken in sorted(places.values(), reverse=True):
            if abs(x - taken) < JUMPER_PITCH:
                x = taken - JUMPER_PITCH
        if x < low:
            return None
        places[net] = x
    return places


def packings(items):
    """Shelf packings of the items: first fit by falling height for every width from the widest item
    up to one shelf, and the widest item first into the emptiest shelf for every count of shelves."""
    widest = max(item.width for item in items)
    total = sum(item.width for item in items) + ITEM_GAP * (len(items) - 1)
    found = []
    for limit in list(range(widest, total, PACKING_STEP)) + [total]:
        found.append(first_fit(items, limit))
    for count in range(1, len(items) + 1):
        found.append(balanced(items, count))
    return list(dict.fromkeys(found))


def first_fit(items, limit):
    order = sorted(range(len(items)), key=lambda index: -items[index].height)
    shelves, used = [], []
    for index in order:
        width = items[index].width
        for shelf, taken in enumerate(used):
            if taken + ITEM_GAP + width <= limit:
                shelves[shelf].append(index)
                used[shelf] = taken + ITEM_GAP + width
                break
        else:
            shelves.append([index])
            used.append(width)
    return tuple(tuple(shelf) for shelf in shelves)


def balanced(items, count):
    order = sorted(range(len(items)), key=lambda index: -items[index].width)
    shelves, used = [[] for _ in range(count)], [-ITEM_GAP] * count
    for index in order:
        shelf = min(range(count), key=lambda shelf: used[shelf])
        shelves[shelf].append(index)
        used[shelf] += ITEM_GAP + items[index].width
    return tuple(tuple(shelf) for shelf in shelves if shelf)


def choose(plans, width):
    """Of the plans no wider than width, the smallest of those with the fewest shelves."""
    fitting = [plan for plan in plans if plan.width <= width]
    if not fitting:
        raise ValueError(f"no plan is {width} nm wide or less")
    return min(fitting, key=lambda plan: (len(plan.shelves), plan.width * plan.height, plan.width))


def assemble(name, ring, items, shelves, face=MIRROR):
    """The cell drawn from one packing: shelves in pairs around their channels, spines, guard ring and tap strips."""
    cell = Cell(name, ports=list(face.ports))
    tracks = {net: [] for net in NETS}
    baselines = []
    well = None
    y = 0
    shelf = 0
    while shelf < len(shelves):
        # lower shelf, whose jumpers rise into the channel above it
        lower = arrange(items, shelves[shelf], y)
        baselines.append(y)
        channel = lower.top + CHANNEL_GAP + TRACK_WIDTH // 2

        # An upper shelf shares the channel when its falling jumpers and the rising
        # ones can take tracks in an order that keeps each pair that nearly meets apart.
        upper, order = None, track_order(lower.jumpers, [])
        if shelf + 1 < len(shelves):
            trial = arrange(items, shelves[shelf + 1], 0)
            shared = track_order(lower.jumpers, trial.jumpers)
            if shared is not None:
                order = shared
                y = snap10(channel + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + SHELF_GAP)
                upper = arrange(items, shelves[shelf + 1], y)
                baselines.append(y)

        # one metal 2 track for each net that reaches the channel
        falling = upper.jumpers if upper else []
        for index, net in enumerate(order):
            centre = channel + index * TRACK_PITCH
            ends = []
            for jumpers, upward in ((lower.jumpers, True), (falling, False)):
                for jumper_net, x, low, high in jumpers:
                    if jumper_net != net:
                        continue
                    span = (low - PAD, centre + PAD) if upward else (centre - PAD, high + PAD)
                    cell.add(tech.MET3, Box(x - JUMPER_WIDTH // 2, span[0], x + JUMPER_WIDTH // 2, span[1]))
                    via_stack(cell, x, centre, tech.MET2, tech.MET3)
                    ends.append(x)

            # A rising and a falling jumper of the net that nearly meet are joined at the track.
            ends.sort()
            for left, right in zip(ends, ends[1:]):
                if 0 < right - left < JUMPER_WIDTH + tech.MET3_SPACE:
                    cell.add(tech.MET3, Box(left, centre - PAD, right, centre + PAD))
            tracks[net].append((centre, ends[0], ends[-1]))

        for placed in (lower, upper):
            if placed:
                draw_shelf(cell, items, placed)
                well = placed.well or well
        if upper:
            y, shelf = snap10(upper.top + STACK_GAP), shelf + 2
        else:
            y, shelf = snap10(channel + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH // 2 + SHELF_GAP), shelf + 1

    # Spines on metal 3 at the right, for every net in more than one channel and every
    # net the face asks for. The face's spines all run the height of the content, so
    # that the level above may join them on metal 2 level with any shelf.
    content = cell.bbox()
    spined = [net for net in NETS if net != "VDD" and (len(tracks[net]) > 1 or net in face.spines)]
    reach = [centre for net in face.spines for centre, _, _ in tracks[net]]
    span = (min([content.y0] + [centre - 350 for centre in reach]), max([content.y1] + [centre + 350 for centre in reach]))
    for index, net in enumerate(spined):
        x = content.x1 + SPINE_GAP + index * SPINE_PITCH + SPINE_WIDTH // 2
        for centre, start, _ in tracks[net]:
            cell.add(tech.MET2, Box(start - TRACK_PAD, centre - TRACK_WIDTH // 2, x + SPINE_WIDTH // 2, centre + TRACK_WIDTH // 2))
            via_stack(cell, x, centre, tech.MET2, tech.MET3)
        centres = [centre for centre, _, _ in tracks[net]]
        low, high = span if net in face.spines else (min(centres) - 350, max(centres) + 350)
        spine = Box(x - SPINE_WIDTH // 2, low, x + SPINE_WIDTH // 2, high)
        cell.label(net, tech.MET3, spine, port=net in face.ports)
    for net in NETS:
        if net in spined or net == "VDD":
            continue
        for centre, start, end in tracks[net]:
            track = Box(start - TRACK_PAD, centre - TRACK_WIDTH // 2, end + TRACK_PAD, centre + TRACK_WIDTH // 2)
            cell.label(net, tech.MET2, track, port=net in face.ports)

    # Guard ring, kept far enough out that its n-well clears the pfets' n-well by
    # nwell.2a, because the two cannot merge across the p+ ring between them.
    content = cell.bbox()
    for baseline in baselines:
        content = content.union(Box(content.x0, baseline, content.x1, baseline + mosfet.TAP[1] - mosfet.TAP[0]))
    reach = tech.NWELL_SPACE - guard_ring.PTAP_TO_NWELL - ring.width - ring.clearance
    if reach > 0:
        content = content.union(well.grow(reach))
    inner, ring_cell, ring_netlist = guard_ring.around(cell, content, ring, f"guard_ring_{name}")
    for baseline in baselines:
        run_tap_bar(cell, tech.PTAP, inner.x0 - ring.width // 2, inner.x1 + ring.width // 2, baseline + ROW_ORIGIN)

    # VDD track from the pfet block over the p+ ring to the n+ ring's right side
    _, inset = guard_ring.spans(ring.width)
    outer_right = guard_ring.ring_boxes(inner, ring.width + guard_ring.PTAP_TO_NWELL + inset, ring.width)[3]
    vdd_x = (outer_right.x0 + outer_right.x1) // 2
    vdd_x -= vdd_x % 5
    for centre, start, _ in tracks["VDD"]:
        cell.add(tech.MET2, Box(start - TRACK_PAD, centre - TRACK_WIDTH // 2, vdd_x + tech.VIA1_WIDTH, centre + TRACK_WIDTH // 2))
        via_stack(cell, vdd_x, centre, tech.MET1, tech.MET2)

    if face.supplies_left:
        supply_stubs(cell, inner, ring)
    else:
        guard_ring.port_patches(cell, inner, ring)
    outline = cell.bbox()
    return Floorplan(cell, (ring_cell, ring_netlist), shelves, outline.width, outline.height)


def supply_stubs(cell, inner, ring):
    """VSS from the p+ ring and VDD from the n+ ring, each on a metal 2 stub out to the cell's left edge."""
    band, inset = guard_ring.spans(ring.width)
    edge = inner.x0 - ring.width - guard_ring.PTAP_TO_NWELL - band
    middle = (inner.y0 + inner.y1) // 2
    middle -= middle % 10
    for net, offset, y in (("VSS", 0, middle - SUPPLY_PITCH // 2),
                           ("VDD", ring.width + guard_ring.PTAP_TO_NWELL + inset, middle + SUPPLY_PITCH // 2)):
        x = inner.x0 - offset - ring.width / 2
        via = centred(x, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH)
        cell.add(tech.MET1, centred(x, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH + 2 * tech.MET_OVER_VIA1_END))
        cell.add(tech.VIA1, via)
        stub = Box(edge, y - SUPPLY_WIDTH // 2, via.x1 + tech.MET_OVER_VIA1_END, y + SUPPLY_WIDTH // 2)
        cell.add(tech.MET2, stub)
        cell.label(net, tech.MET2, stub, port=True)


def arrange(items, shelf, y):
    offsets, jumpers, top, well, x = [], [], 0, None, 0
    for index in shelf:
        item = items[index]
        offsets.append((index, x))
        jumpers += [(net, x + jumper_x, y + low, y + high) for net, jumper_x, low, high in item.jumpers]
        if item.well is not None:
            well = item.well.moved(x, y)
        top = max(top, item.height)
        x += item.width + ITEM_GAP
    return Placed(offsets, y, y + top, jumpers, well)


def draw_shelf(cell, items, placed):
    for index, x in placed.offsets:
        place_copy(cell, items[index].cell, x, placed.y)


def track_order(rising, falling):
    """Nets bottom to top such that a rising jumper lies below every falling jumper of another net that nearly meets it, or None.

    Ties go by NETS, so that the order does not depend on the order of the jumpers.
    """
    nets = [net for net in NETS if any(jumper[0] == net for jumper in rising + falling)]
    below = {net: set() for net in nets}
    reach = JUMPER_WIDTH + tech.MET3_SPACE
    for low_net, low_x, _, _ in rising:
        for high_net, high_x, _, _ in falling:
            if low_net != high_net and abs(low_x - high_x) < reach:
                below[high_net].add(low_net)

    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            return None
        order.append(ready[0])
    return order


def place_copy(parent, child, dx, dy):
    """The child's shapes and instances drawn into the parent, moved by (dx, dy)."""
    for layer, box in child.shapes:
        parent.add(layer, box.moved(dx, dy))
    for instance in child.instances:
        parent.place(instance.cell, instance.name, instance.x + dx, instance.y + dy)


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


def snap10(value):
    return -(-value // 10) * 10
