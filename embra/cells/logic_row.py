"""The DAC's logic row: the 4-to-15 thermometer decoder and the 19 retiming latches.

The column plan below is the one source of the row's instances and nets. The SPICE
netlist, the structural Verilog and the layout are all written from it. The layout
draws the columns in two half rows, one above the other, so that the row fits under
the DAC's source array.
"""

from dataclasses import dataclass

from embra import tech
from embra.geometry import Box, Cell, centred, kit_cell, snap
from embra.netlist import Subckt

LIBRARY = "sky130_fd_sc_hd"
SITE = 460
ROW_HEIGHT = 2720
TAP = "tapvpwrvgnd_1"
TAP_PITCH = 10000
THERMOMETER = 15
BINARY = 4
SEGMENTS = THERMOMETER + BINARY

# Widths in nm and pins in the order of the kit's SPICE subcircuits, from the kit's
# LEF and SPICE views of sky130_fd_sc_hd.
FILLER_PINS = ["VGND", "VNB", "VPB", "VPWR"]
KIT_CELLS = {
    "dlxbp_1": (6900, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]),
    "a21o_1": (2760, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "and2_1": (2300, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "or2_1": (2300, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "buf_1": (1380, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "conb_1": (1380, ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]),
    "clkbuf_4": (2760, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "tapvpwrvgnd_1": (460, ["VGND", "VPWR"]),
    "decap_3": (1380, FILLER_PINS),
    "decap_4": (1840, FILLER_PINS),
    "decap_6": (2760, FILLER_PINS),
    "decap_8": (3680, FILLER_PINS),
    "decap_12": (5520, FILLER_PINS),
    "fill_1": (460, FILLER_PINS),
    "fill_2": (920, FILLER_PINS),
}
POWER_NETS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}

# Gap fillers, widest first: decaps where three sites or more are free, fill cells in what is left.
FILLERS = ["decap_12", "decap_8", "decap_6", "decap_4", "decap_3", "fill_2", "fill_1"]

GATE_ROW = 0
LATCH_ROW = 1

# The latch's GATE and D stubs pass down through the gate row, so the gate row's cells
# start five sites into the column, where none of their own stubs comes near those two.
LATCH_OFFSET = 460
GATE_OFFSET = 2300

# Where each logic pin is reached, in the kit cell's own nm: an mcon and a via1 stacked
# on the pin's li1, whose metal-1 pad keeps clear of the rails and of the latch's
# metal-1 obstruction (the kit's LEF of sky130_fd_sc_hd, pins and OBS).
PIN_SPOTS = {
    "dlxbp_1": {"D": (1520, 1080), "GATE": (205, 1200), "Q": (5315, 2000), "Q_N": (6685, 2000)},
    "a21o_1": {"A1": (2070, 1160), "A2": (2515, 1160), "B1": (1245, 1160), "X": (225, 1160)},
    "and2_1": {"A": (440, 1200), "B": (1165, 1200), "X": (2090, 1200)},
    "or2_1": {"A": (1140, 1045), "B": (320, 1045), "X": (2020, 1200)},
    "conb_1": {"HI": (345, 1000), "LO": (1035, 1600)},
    "clkbuf_4": {"A": (600, 1040), "X": (2455, 1160)},
    "buf_1": {"A": (275, 1170), "X": (1205, 1160)},
}

# Half the width of the kit cells' rails, which are centred on the row's edges
RAIL = 240

# Pin pads and vertical metal-2 stubs. Both vias put their longer metal overlap along
# the stub, so that stubs of different nets can stand STUB_SPACING apart. The pad
# holds the mcon and the via1 at metal 1's least area.
PAD = (tech.VIA1_WIDTH, tech.VIA1_WIDTH + 2 * tech.MET_OVER_VIA1_END)
STUB_WIDTH = tech.VIA2_WIDTH
STUB_SPACING = STUB_WIDTH + tech.MET2_SPACE
VIA1_REACH = tech.VIA1_WIDTH // 2 + tech.MET_OVER_VIA1_END
VIA2_REACH = tech.VIA2_WIDTH // 2 + tech.MET2_OVER_VIA2_END

# Metal-3 tracks of the channel below the gate row. A track is as wide as a via2's
# metal-3 pad, because a narrower one leaves a notch between two pads that metal 3's
# spacing rule flags.
TRACK_WIDTH = tech.VIA2_WIDTH + 2 * tech.MET3_OVER_VIA2
TRACK_PITCH = 650
TRACK_GAP = tech.MET3_SPACE
TRACK_LEAST = 800
CHANNEL_FLOOR = 600
CHANNEL_TO_ROW = 650

MET3_AREA = 240000               # met3.6, in nm2

# Metal-4 lines: the switch outputs up to the top edge and the joins between the two
# half rows' channels. Every line is as wide as a via3's metal-4 pad.
LINE_WIDTH = tech.VIA3_WIDTH + 2 * tech.MET4_OVER_VIA3
LINE_PITCH = LINE_WIDTH + tech.MET4_SPACE
TOP_PIN_SPACING = 900

# A join's via3 sits on its net's track, which runs on past it far enough for via3.5.
# Joins keep well clear of the switch lines, which they run beside for most of a half
# row's height. At metal 4's least spacing a join that carried a code pin's step moved
# its neighbouring switch drive by 0.09 V in the logic row's bench.
JOIN = "join"
JOIN_REACH = tech.VIA3_WIDTH // 2 + tech.MET3_OVER_VIA3_END
JOIN_CLEARANCE = 1150

# A port whose pins are all in the upper half leaves the lower channel on a metal-2 drop
# to the bottom edge, from a via2 on its track near its join.
DROP = "drop"

# A switch output steps up from metal 2 to metal 4 on a stacked via2 and via3 a little
# above its pin, inside the latch row, where no other metal 3 runs. The metal-3 pad
# between them is a track wide and long enough for metal 3's least area. Every switch
# line starts as low as the lower half's stacks, so that the upper half's drives carry
# as much metal 4 as the lower half's, which cross the upper half.
STACK_RISE = 600
STACK_PAD = (TRACK_WIDTH, snap(MET3_AREA / TRACK_WIDTH))

# Straps at each end of the row: the inner one joins the VDD rails, the outer one the VSS rails.
STRAP_GAP = 400
STRAP_WIDTH = 400
STRAP_REACH = 2 * (STRAP_GAP + STRAP_WIDTH)

CODE = [f"D{bit}" for bit in range(8)]
SWITCH_P = [f"SWP{segment}" for segment in range(SEGMENTS)]
SWITCH_N = [f"SWN{segment}" for segment in range(SEGMENTS)]
PORTS = CODE + ["CLK"] + SWITCH_P + SWITCH_N + ["VDD", "VSS"]
DIRECTIONS = {**{pin: "in" for pin in CODE + ["CLK"]}, **{pin: "out" for pin in SWITCH_P + SWITCH_N}}


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    row: int
    x: int
    pins: tuple

    @property
    def width(self):
        return KIT_CELLS[self.cell][0]

    @property
    def kit_name(self):
        return f"{LIBRARY}__{self.cell}"

    def nets(self):
        """The nets on every pin, in the order of the kit's SPICE subcircuit."""
        pins = dict(self.pins)
        return [POWER_NETS.get(pin) or pins[pin] for pin in KIT_CELLS[self.cell][1]]


@dataclass(frozen=True)
class Column:
    segment: int
    x: int
    placements: tuple


def segment_nets(segment):
    """The a21o inputs (A1, A2, B1) that turn on thermometer segment k = segment + 1.

    With the MSB nibble as 4 r + c, segment k = 4 i + j is on when r > i, or when r = i
    and c >= j. R and C are the thermometer codes of r and c, R0 and C0 are always
    high and R4 always low.
    """
    row, column = divmod(segment + 1, 4)
    rows = ["HI", "R1", "R2", "R3", "LO"]
    columns = ["HI", "C1", "C2", "C3"]
    return rows[row], columns[column], rows[row + 1]


def logic(segment):
    """Logic placements of one column as (name, cell, row, pins), left to right in each row."""
    latch_input = f"T{segment + 1}" if segment < THERMOMETER else CODE[SEGMENTS - 1 - segment]
    latch = (f"latch{segment}", "dlxbp_1", LATCH_ROW,
             {"D": latch_input, "GATE": "CLKB", "Q": SWITCH_P[segment], "Q_N": SWITCH_N[segment]})
    if segment < THERMOMETER:
        a1, a2, b1 = segment_nets(segment)
        return [latch, (f"gate{segment}", "a21o_1", GATE_ROW, {"A1": a1, "A2": a2, "B1": b1, "X": f"T{segment + 1}"})]

    # The binary columns hold the two 2-to-3 thermometer decoders, the tie cell, the decoders' buffers
    # and the clock buffer. The middle output of each decoder is its upper bit through a buffer, which gives it about
    # the delay of the other two and keeps the code pins' load small.
    extra = {
        THERMOMETER: [("row_and", "and2_1", {"A": "D7", "B": "D6", "X": "R3"}),
                      ("row_or", "or2_1", {"A": "D7", "B": "D6", "X": "R1"})],
        THERMOMETER + 1: [("column_and", "and2_1", {"A": "D5", "B": "D4", "X": "C3"}),
                          ("column_or", "or2_1", {"A": "D5", "B": "D4", "X": "C1"})],
        THERMOMETER + 2: [("tie", "conb_1", {"HI": "HI", "LO": "LO"}),
                          ("row_buffer", "buf_1", {"A": "D7", "X": "R2"}),
                          ("column_buffer", "buf_1", {"A": "D5", "X": "C2"})],
        THERMOMETER + 3: [("clock_buffer", "clkbuf_4", {"A": "CLK", "X": "CLKB"})],
    }[segment]
    return [latch] + [(name, cell, GATE_ROW, pins) for name, cell, pins in extra]


def fill(row, segment, start, end):
    """Filler placements from start to end of a row inside one column."""
    placed = []
    x = start
    for cell in FILLERS:
        width = KIT_CELLS[cell][0]
        while end - x >= width:
            placed.append(Placement(f"fill{segment}_{row}_{x // SITE}", cell, row, x, ()))
            x += width
    return placed


def column_width(segment):
    """The least width of one column: a tap and its logic cells at their offset, in the wider of its two rows."""
    widest = 0
    for row in (GATE_ROW, LATCH_ROW):
        cells = [cell for _, cell, cell_row, _ in logic(segment) if cell_row == row]
        widest = max(widest, start(row) + sum(KIT_CELLS[cell][0] for cell in cells))
    return widest


def start(row):
    return GATE_OFFSET if row == GATE_ROW else LATCH_OFFSET


def least_pitch():
    return max(column_width(segment) for segment in range(SEGMENTS))


def check_pitch(pitch):
    if pitch % SITE:
        raise PlanError(f"pitch {pitch / 1000} um is not a whole number of {SITE / 1000} um sites")
    least = least_pitch()
    most = 2 * (TAP_PITCH // SITE) * SITE
    if pitch > most:
        raise PlanError(f"pitch {pitch / 1000} um is over {most / 1000} um, the widest column that two taps "
                        f"keep within {TAP_PITCH / 1000} um of a tap")
    if pitch < least:
        raise PlanError(f"pitch {pitch / 1000} um is under {least / 1000} um, the widest column "
                        f"(a tap and a {LIBRARY}__dlxbp_1 latch)")


def plan(pitch):
    """One column for each segment at the given pitch, with taps at most TAP_PITCH apart."""
    check_pitch(pitch)
    columns = []
    for segment in range(SEGMENTS):
        placements = []
        for row in (GATE_ROW, LATCH_ROW):
            placements.append(Placement(f"tap{segment}_{row}", TAP, row, 0, ()))
            placements += fill(row, segment, KIT_CELLS[TAP][0], start(row))
            x = start(row)
            for name, cell, cell_row, pins in logic(segment):
                if cell_row == row:
                    placements.append(Placement(name, cell, row, x, tuple(pins.items())))
                    x += KIT_CELLS[cell][0]

            # a second tap where the next column's would lie too far away
            if pitch > TAP_PITCH:
                middle = max(x, -(-(pitch - TAP_PITCH) // SITE) * SITE)
                placements += fill(row, segment, x, middle)
                placements.append(Placement(f"tap{segment}_{row}_middle", TAP, row, middle, ()))
                x = middle + KIT_CELLS[TAP][0]
            placements += fill(row, segment, x, pitch)
        columns.append(Column(segment, segment * pitch, tuple(placements)))
    return columns


def netlist(name, columns):
    subckt = Subckt(name, list(PORTS))
    for column in columns:
        for placement in column.placements:
            subckt.instances.append((placement.name, placement.kit_name, placement.nets()))
    return subckt


@dataclass(frozen=True)
class Stub:
    """A vertical metal-2 stub from a pin's pad, down to a track or the bottom edge, or up to its via stack."""
    net: str
    x: int
    y0: int
    y1: int


@dataclass(frozen=True)
class Line:
    """A vertical metal-4 line, LINE_WIDTH wide, centred on x."""
    net: str
    x: int
    y0: int
    y1: int


@dataclass(frozen=True)
class Half:
    """One half row as drawn: its columns with their x, its ends, its pins and tracks, and its gate row's base."""
    placed: tuple
    left: int
    right: int
    pins: list
    tracks: dict
    base: int


def build(name, pitch):
    """The row drawn from its plan in two half rows, the upper one shifted right by upper_shift.

    Kit cells are placed by reference, pins are reached on metal 2 and nets joined on each
    half's metal-3 channel. Nets of both halves meet on metal-4 joins, and the switch
    outputs leave at the top edge on metal 4.
    """
    columns = plan(pitch)
    cell = Cell(name, ports=list(PORTS))
    placed = halves(columns, pitch)
    width = len(placed[0]) * pitch
    lower, upper = (pin_spots(half) for half in placed)
    joins = place_joins(lower, upper, width)
    drops = port_drops(lower, joins, width)
    lower += [(net, x, None, DROP) for net, x in drops.items() if net not in spans(lower)]
    crossings = [(net, x, None, JOIN) for net, x in joins.items()]

    # each half's channel, then its gate row and its latch row upside down above it
    rows = []
    floor = 0
    for half_placed, pins in zip(placed, (lower + crossings, upper + crossings)):
        tracks = pack_tracks(pins, joins)
        count = max(tracks.values(), default=-1) + 1
        base = floor + CHANNEL_FLOOR + max(count - 1, 0) * TRACK_PITCH + CHANNEL_TO_ROW
        rows.append(Half(tuple(half_placed), half_placed[0][1], half_placed[-1][1] + pitch, pins, tracks, base))
        floor = base + 2 * ROW_HEIGHT
    top = floor + RAIL

    # kit cells, each latch row upside down on its gate row's VPWR rail
    masters = {}
    for half in rows:
        for column, x in half.placed:
            for placement in column.placements:
                if placement.cell not in masters:
                    masters[placement.cell] = kit_cell(placement.kit_name, placement.width, ROW_HEIGHT)
                if placement.row == GATE_ROW:
                    cell.place(masters[placement.cell], placement.name, x + placement.x, half.base)
                else:
                    cell.place(masters[placement.cell], placement.name, x + placement.x, half.base + 2 * ROW_HEIGHT,
                               flipped=True)

    # pins, switch lines and joins
    stubs, stacks = [], []
    for half, half_drops in zip(rows, (drops, {})):
        half_stubs, half_stacks = draw_pins(cell, half, half_drops)
        stubs += half_stubs
        stacks += half_stacks
    check_stubs(stubs)
    lines = draw_switch_lines(cell, stacks, top) + draw_joins(cell, rows, joins)
    check_lines(lines)
    check_top_pins([(line.net, line.x) for line in lines if upward(line.net)])
    for half in rows:
        draw_tracks(cell, half)
    draw_supplies(cell, rows, width)
    return cell, netlist(name, columns)


def upper_shift(pitch):
    """How far the upper half row stands right of the lower one: half a pitch, down to a whole site.

    It puts the upper half's switch outputs between the lower half's, which cross it on metal 4.
    """
    return pitch // 2 // SITE * SITE


def halves(columns, pitch):
    """The lower and the upper half row, each as (column, x) pairs; the lower one holds the odd column over."""
    split = -(-len(columns) // 2)
    shift = upper_shift(pitch)
    lower = [(column, index * pitch) for index, column in enumerate(columns[:split])]
    upper = [(column, shift + index * pitch) for index, column in enumerate(columns[split:])]
    return lower, upper


def pin_spots(placed):
    """Every logic pin of a half row as (net, x, y, row), with y above the gate row's bottom edge."""
    spots = []
    for column, column_x in placed:
        for placement in column.placements:
            for pin, net in placement.pins:
                x, y = PIN_SPOTS[placement.cell][pin]
                if placement.row == LATCH_ROW:
                    y = 2 * ROW_HEIGHT - y
                spots.append((net, column_x + placement.x + x, y, placement.row))
    return spots


def upward(net):
    return net in SWITCH_P or net in SWITCH_N


def spans(pins):
    """{net: (leftmost x, rightmost x)} of the pins that reach a track."""
    found = {}
    for net, x, _, _ in pins:
        if upward(net):
            continue
        low, high = found.get(net, (x, x))
        found[net] = (min(low, x), max(high, x))
    return found


def place_joins(lower, upper, width):
    """An x for each metal-4 join between the two channels: {net: x}.

    A net with pins in both halves is joined, and so is a port whose pins are all in the upper
    half. Joins take the places of join_places. The two places just outside the outermost switch
    lines are taken first, each by the net that it suits best. Then the nets whose spans leave
    them the least choice pick first, each the place that runs its tracks least past its spans,
    and the nearest to their middle of those.
    """
    low, high = spans(lower), spans(upper)
    wanted = {}
    for net, (left, right) in high.items():
        if net in low:
            wanted[net] = tuple(sorted((max(left, low[net][0]), min(right, low[net][1]))))
        elif net in PORTS:
            wanted[net] = (left, right)
    places = join_places([x for net, x, _, _ in lower + upper if upward(net)], width)
    if len(places) < len(wanted):
        raise PlanError(f"{len(wanted)} nets need a metal-4 join between the half rows, "
                        f"and the switch lines leave room for {len(places)}")

    def cost(net, x):
        left, right = wanted[net]
        return max(0, left - x, x - right), abs(2 * x - left - right)

    joins = {}
    for x in places[:2]:
        if len(joins) < len(wanted):
            joins[min((net for net in wanted if net not in joins), key=lambda net: (cost(net, x), net))] = x
    for net in sorted(wanted, key=lambda net: (wanted[net][1] - wanted[net][0], net)):
        if net not in joins:
            free = [x for x in places if x not in joins.values()]
            joins[net] = min(free, key=lambda x: (cost(net, x), x))
    return joins


def join_places(switches, width):
    """Places for joins, LINE_PITCH apart, that keep JOIN_CLEARANCE from every switch line: a list of x.

    The first two stand just outside the outermost switch lines, so that these lines have a
    neighbour on both sides like the others. The rest lie between 0 and width.
    """
    if not switches:
        raise PlanError("no switch lines to place the joins between")
    ordered = sorted(switches)
    first, last = ordered[0] - JOIN_CLEARANCE, ordered[-1] + JOIN_CLEARANCE
    places = [first, last]
    places += range(first - LINE_PITCH, -1, -LINE_PITCH)
    for one, other in zip(ordered, ordered[1:]):
        places += range(one + JOIN_CLEARANCE, other - JOIN_CLEARANCE + 1, LINE_PITCH)
    places += range(last + LINE_PITCH, width + 1, LINE_PITCH)
    return places


def port_drops(lower, joins, width):
    """The x at which each port leaves at the bottom edge: {net: x}.

    A port drops from its leftmost pin in the lower half, or else from the nearest x to its
    join that keeps STUB_SPACING from every stub of the lower half and from the drops before it.
    """
    drops = {}
    for net, x, _, _ in sorted(lower, key=lambda pin: (pin[1], pin[0])):
        if net in PORTS and not upward(net) and net not in drops:
            drops[net] = x
    stubs = [x for _, x, _, _ in lower]
    for net, join in sorted(joins.items(), key=lambda item: (item[1], item[0])):
        if net not in PORTS or net in drops:
            continue
        for x in outward(join, 0, width):
            if all(abs(x - other) >= STUB_SPACING for other in stubs + list(drops.values())):
                drops[net] = x
                break
        else:
            raise PlanError(f"no room for the metal-2 drop of {net} between 0 and {width / 1000} um")
    return drops


def outward(centre, low, high):
    """Grid steps from centre outwards, right before left, within low and high."""
    for step in range(0, max(centre - low, high - centre) + tech.GRID, tech.GRID):
        for x in (centre + step, centre - step) if step else (centre,):
            if low <= x <= high:
                yield x


def pack_tracks(pins, joined=()):
    """A track for each net with two pins or more, or with a join, by left-edge packing.

    Returns {net: track}, with track 0 at the top of the channel.
    """
    counts = {}
    for net, _, _, _ in pins:
        counts[net] = counts.get(net, 0) + 1
    reaches = track_reaches(pins)
    wanted = [net for net in reaches if counts[net] > 1 or net in joined]
    ends, tracks = [], {}
    for net in sorted(wanted, key=lambda net: (reaches[net][0], net)):
        left, right = track_span(*reaches[net])
        for index, end in enumerate(ends):
            if left - end >= TRACK_GAP:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = right
        tracks[net] = index
    return tracks


def track_reaches(pins):
    """{net: (left, right)}, the outer edges of the metal 3 that each net's vias need on its track."""
    found = {}
    for net, x, _, row in pins:
        if upward(net):
            continue
        reach = JOIN_REACH if row == JOIN else TRACK_WIDTH // 2
        left, right = found.get(net, (x - reach, x + reach))
        found[net] = (min(left, x - reach), max(right, x + reach))
    return found


def track_ends(low, high):
    """The ends of a track from its leftmost to its rightmost via2, long enough for metal 3's least area."""
    return track_span(low - TRACK_WIDTH // 2, high + TRACK_WIDTH // 2)


def track_span(left, right):
    """A track's ends from the outer edges of its vias' metal 3, lengthened to TRACK_LEAST and put on the grid."""
    short = TRACK_LEAST - (right - left)
    if short > 0:
        left -= short // 2 + short % 2
        right += short // 2
    return left - left % 5, right + (-right) % 5


def track_centre(half, net):
    return half.base - CHANNEL_TO_ROW - half.tracks[net] * TRACK_PITCH


def draw_pins(cell, half, drops):
    """Pads, stubs and vias of a half row's pins, and the ports at the bottom edge.

    Returns the stubs, and each switch output's via stack as (net, x, y).
    """
    labelled = set()
    stubs, stacks = [], []
    half_width = STUB_WIDTH // 2
    for net, x, y, row in sorted(half.pins, key=lambda pin: (pin[1], pin[0])):
        if row == JOIN:
            continue
        if row == DROP:
            centre = track_centre(half, net)
            cell.add(tech.VIA2, centred(x, centre, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
            stub = Stub(net, x, 0, centre + VIA2_REACH)
            cell.add(tech.MET2, Box(x - half_width, stub.y0, x + half_width, stub.y1))
            cell.label(net, tech.MET2, Box(x - half_width, 0, x + half_width, STUB_WIDTH), port=True)
            stubs.append(stub)
            continue
        y += half.base
        cell.add(tech.MET1, centred(x, y, *PAD))
        cell.add(tech.MCON, centred(x, y, tech.MCON_WIDTH, tech.MCON_WIDTH))
        cell.add(tech.VIA1, centred(x, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH))

        # switch outputs up to their via stack
        if upward(net):
            stack = y + STACK_RISE
            stub = Stub(net, x, y - VIA1_REACH, stack + VIA2_REACH)
            cell.add(tech.MET2, Box(x - half_width, stub.y0, x + half_width, stub.y1))
            cell.add(tech.VIA2, centred(x, stack, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
            cell.add(tech.MET3, centred(x, stack, *STACK_PAD))
            cell.add(tech.VIA3, centred(x, stack, tech.VIA3_WIDTH, tech.VIA3_WIDTH))
            stubs.append(stub)
            stacks.append((net, x, stack))
            continue

        # down to the net's track, and from a port's drop on to the bottom edge
        bottom = None
        if net in half.tracks:
            centre = track_centre(half, net)
            bottom = centre - VIA2_REACH
            cell.add(tech.VIA2, centred(x, centre, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
            cell.add(tech.MET3, centred(x, centre, TRACK_WIDTH, TRACK_WIDTH))
        if drops.get(net) == x and net not in labelled:
            bottom = 0
            cell.label(net, tech.MET2, Box(x - half_width, 0, x + half_width, STUB_WIDTH), port=True)
            labelled.add(net)
        if bottom is None:
            raise PlanError(f"pin on net {net} at x = {x / 1000} um reaches neither a track nor a port")
        stub = Stub(net, x, bottom, y + VIA1_REACH)
        cell.add(tech.MET2, Box(x - half_width, stub.y0, x + half_width, stub.y1))
        stubs.append(stub)
    return stubs, stacks


def draw_switch_lines(cell, stacks, top):
    """The switch outputs' metal-4 lines, all from the lowest via stack up to the top edge, where each is a port."""
    bottom = min(y for _, _, y in stacks) - LINE_WIDTH // 2
    lines = []
    for net, x, _ in stacks:
        line = Line(net, x, bottom, top)
        cell.add(tech.MET4, Box(x - LINE_WIDTH // 2, bottom, x + LINE_WIDTH // 2, top))
        cell.label(net, tech.MET4, Box(x - LINE_WIDTH // 2, top - LINE_WIDTH, x + LINE_WIDTH // 2, top), port=True)
        lines.append(line)
    return lines


def draw_joins(cell, rows, joins):
    """Each join's via3 on its net's track in both channels and the metal-4 line between them."""
    lower, upper = rows
    lines = []
    for net, x in sorted(joins.items()):
        bottom, high = track_centre(lower, net), track_centre(upper, net)
        for y in (bottom, high):
            cell.add(tech.VIA3, centred(x, y, tech.VIA3_WIDTH, tech.VIA3_WIDTH))
        line = Line(net, x, bottom - LINE_WIDTH // 2, high + LINE_WIDTH // 2)
        cell.add(tech.MET4, Box(x - LINE_WIDTH // 2, line.y0, x + LINE_WIDTH // 2, line.y1))
        lines.append(line)
    return lines


def check_stubs(stubs):
    """Stubs that run beside each other stand STUB_SPACING apart, or the plan's offsets are wrong."""
    for index, one in enumerate(stubs):
        for other in stubs[index + 1:]:
            beside = one.y0 < other.y1 + tech.MET2_SPACE and other.y0 < one.y1 + tech.MET2_SPACE
            if beside and abs(one.x - other.x) < STUB_SPACING and one.x != other.x:
                raise PlanError(f"stubs of {one.net} and {other.net} at x = {one.x / 1000} and {other.x / 1000} um "
                                f"are closer than {STUB_SPACING / 1000} um")
            if beside and one.x == other.x and one.net != other.net:
                raise PlanError(f"stubs of {one.net} and {other.net} meet at x = {one.x / 1000} um")


def check_lines(lines):
    """Metal-4 lines of different nets that run beside each other stand LINE_PITCH apart."""
    for index, one in enumerate(lines):
        for other in lines[index + 1:]:
            beside = one.y0 < other.y1 + tech.MET4_SPACE and other.y0 < one.y1 + tech.MET4_SPACE
            if not beside or one.net == other.net:
                continue
            if one.x == other.x:
                raise PlanError(f"metal-4 lines of {one.net} and {other.net} meet at x = {one.x / 1000} um")
            if abs(one.x - other.x) < LINE_PITCH:
                raise PlanError(f"metal-4 lines of {one.net} and {other.net} at x = {one.x / 1000} and "
                                f"{other.x / 1000} um are closer than {LINE_PITCH / 1000} um")


def check_top_pins(pins):
    """The switch pins at the top edge, as (net, x), stand TOP_PIN_SPACING apart centre to centre."""
    ordered = sorted(pins, key=lambda pin: (pin[1], pin[0]))
    for (one, one_x), (other, other_x) in zip(ordered, ordered[1:]):
        if other_x - one_x < TOP_PIN_SPACING:
            raise PlanError(f"top pins {one} and {other} at x = {one_x / 1000} and {other_x / 1000} um "
                            f"are closer than {TOP_PIN_SPACING / 1000} um")


def draw_tracks(cell, half):
    reaches = track_reaches(half.pins)
    for net in sorted(half.tracks):
        left, right = track_span(*reaches[net])
        centre = track_centre(half, net)
        cell.add(tech.MET3, Box(left, centre - TRACK_WIDTH // 2, right, centre + TRACK_WIDTH // 2))


def draw_supplies(cell, rows, width):
    """Each half's rails run out past both ends of the row to two metal-2 straps, the outer one for VSS."""
    for half in rows:
        for y in (half.base, half.base + ROW_HEIGHT, half.base + 2 * ROW_HEIGHT):
            cell.add(tech.MET1, Box(-STRAP_REACH, y - RAIL, half.left, y + RAIL))
            cell.add(tech.MET1, Box(half.right, y - RAIL, width + STRAP_REACH, y + RAIL))

    # straps and their via1s, the VDD strap a gap in from each end of the rows
    vss = [y for half in rows for y in (half.base, half.base + 2 * ROW_HEIGHT)]
    vdd = [half.base + ROW_HEIGHT for half in rows]
    for net, ys, inner in (("VDD", vdd, STRAP_GAP), ("VSS", vss, 2 * STRAP_GAP + STRAP_WIDTH)):
        for x0 in (-inner - STRAP_WIDTH, width + inner):
            for y in ys:
                cell.add(tech.VIA1, centred(x0 + STRAP_WIDTH // 2, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH))
            strap = cell.add(tech.MET2, Box(x0, min(ys) - RAIL, x0 + STRAP_WIDTH, max(ys) + RAIL))
            if net == "VSS" and x0 < 0:
                cell.label("VSS", tech.MET2, strap, port=True)
    cell.label("VDD", tech.MET1, Box(-STRAP_REACH, vdd[0] - RAIL, rows[0].left, vdd[0] + RAIL), port=True)
