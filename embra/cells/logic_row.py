"""The DAC's logic row: the 4-to-15 thermometer decoder and the 19 retiming latches.

The column plan below is the one source of the row's instances and nets. The SPICE
netlist, the structural Verilog and the layout are all written from it.
"""

from dataclasses import dataclass

from embra import tech
from embra.geometry import Box, Cell, centred, kit_cell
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

# Straps that join the two ground rails at each end of the row
STRAP_GAP = 400
STRAP_WIDTH = 400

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
    """A vertical metal-2 stub from a pin's pad, down to a track or the bottom edge, or up to the top edge."""
    net: str
    x: int
    y0: int
    y1: int


def build(name, pitch):
    """The row drawn from its plan: kit cells by reference, pins reached on metal 2, nets joined on metal 3."""
    columns = plan(pitch)
    cell = Cell(name, ports=list(PORTS))
    pins = pin_spots(columns)
    tracks = pack_tracks(pins)
    count = max(tracks.values(), default=-1) + 1
    base = CHANNEL_FLOOR + max(count - 1, 0) * TRACK_PITCH + CHANNEL_TO_ROW
    width = len(columns) * pitch

    # kit cells, the latch row upside down on the gate row's VPWR rail
    masters = {}
    for column in columns:
        for placement in column.placements:
            if placement.cell not in masters:
                masters[placement.cell] = kit_cell(placement.kit_name, placement.width, ROW_HEIGHT)
            x = column.x + placement.x
            if placement.row == GATE_ROW:
                cell.place(masters[placement.cell], placement.name, x, base)
            else:
                cell.place(masters[placement.cell], placement.name, x, base + 2 * ROW_HEIGHT, flipped=True)

    stubs = draw_pins(cell, pins, tracks, base)
    check_stubs(stubs)
    draw_tracks(cell, pins, tracks, base)
    draw_supplies(cell, base, width)
    return cell, netlist(name, columns)


def pin_spots(columns):
    """Every logic pin as (net, x, y, row), with y above the gate row's bottom edge."""
    spots = []
    for column in columns:
        for placement in column.placements:
            for pin, net in placement.pins:
                x, y = PIN_SPOTS[placement.cell][pin]
                if placement.row == LATCH_ROW:
                    y = 2 * ROW_HEIGHT - y
                spots.append((net, column.x + placement.x + x, y, placement.row))
    return spots


def upward(net):
    return net in SWITCH_P or net in SWITCH_N


def pack_tracks(pins):
    """A track for each net with two pins or more, by left-edge packing: {net: track}, track 0 at the top."""
    spans = {}
    for net, x, _, _ in pins:
        if upward(net):
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    counts = {net: sum(1 for pin in pins if pin[0] == net) for net in spans}
    ends, tracks = [], {}
    for net in sorted((net for net in spans if counts[net] > 1), key=lambda net: (spans[net][0], net)):
        left, right = track_ends(*spans[net])
        for index, end in enumerate(ends):
            if left - end >= TRACK_GAP:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = right
        tracks[net] = index
    return tracks


def track_ends(low, high):
    """The ends of a track from its leftmost to its rightmost via, long enough for metal 3's least area."""
    left, right = low - TRACK_WIDTH // 2, high + TRACK_WIDTH // 2
    short = TRACK_LEAST - (right - left)
    if short > 0:
        left -= short // 2 + short % 2
        right += short // 2
    return left - left % 5, right + (-right) % 5


def draw_pins(cell, pins, tracks, base):
    """Pads, stubs and vias of every pin, and the ports at the top and bottom edges. Returns the stubs."""
    top = base + 2 * ROW_HEIGHT + RAIL
    channel_top = base - CHANNEL_TO_ROW
    labelled = set()
    stubs = []
    for net, x, y, _ in sorted(pins, key=lambda pin: (pin[1], pin[0])):
        y += base
        cell.add(tech.MET1, centred(x, y, *PAD))
        cell.add(tech.MCON, centred(x, y, tech.MCON_WIDTH, tech.MCON_WIDTH))
        cell.add(tech.VIA1, centred(x, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH))
        half = STUB_WIDTH // 2

        if upward(net):
            stub = Stub(net, x, y - VIA1_REACH, top)
            cell.add(tech.MET2, Box(x - half, stub.y0, x + half, stub.y1))
            cell.label(net, tech.MET2, Box(x - half, top - STUB_WIDTH, x + half, top), port=True)
            stubs.append(stub)
            continue

        # down to the net's track, and from a port's leftmost pin on to the bottom edge
        bottom = None
        if net in tracks:
            centre = channel_top - tracks[net] * TRACK_PITCH
            bottom = centre - VIA2_REACH
            cell.add(tech.VIA2, centred(x, centre, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
            cell.add(tech.MET3, centred(x, centre, TRACK_WIDTH, TRACK_WIDTH))
        if net in PORTS and net not in labelled:
            bottom = 0
            cell.label(net, tech.MET2, Box(x - half, 0, x + half, STUB_WIDTH), port=True)
            labelled.add(net)
        if bottom is None:
            raise PlanError(f"pin on net {net} at x = {x / 1000} um reaches neither a track nor a port")
        stub = Stub(net, x, bottom, y + VIA1_REACH)
        cell.add(tech.MET2, Box(x - half, stub.y0, x + half, stub.y1))
        stubs.append(stub)
    return stubs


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


def draw_tracks(cell, pins, tracks, base):
    channel_top = base - CHANNEL_TO_ROW
    for net, track in sorted(tracks.items()):
        xs = [x for pin_net, x, _, _ in pins if pin_net == net]
        left, right = track_ends(min(xs), max(xs))
        centre = channel_top - track * TRACK_PITCH
        cell.add(tech.MET3, Box(left, centre - TRACK_WIDTH // 2, right, centre + TRACK_WIDTH // 2))


def draw_supplies(cell, base, width):
    """Rails run out past both ends of the row, where a metal-2 strap joins the two VSS rails."""
    vss = (base, base + 2 * ROW_HEIGHT)
    vdd = base + ROW_HEIGHT
    reach = STRAP_GAP + STRAP_WIDTH
    for side, (x0, x1) in enumerate(((-reach, 0), (width, width + reach))):
        strap = (x0, x0 + STRAP_WIDTH) if side == 0 else (x1 - STRAP_WIDTH, x1)
        for y in vss + (vdd,):
            cell.add(tech.MET1, Box(x0, y - RAIL, x1, y + RAIL))
        centre = (strap[0] + strap[1]) // 2
        for y in vss:
            cell.add(tech.VIA1, centred(centre, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH))
        ground = Box(strap[0], vss[0] - RAIL, strap[1], vss[1] + RAIL)
        cell.add(tech.MET2, ground)
        if side == 0:
            cell.label("VSS", tech.MET2, ground, port=True)
            cell.label("VDD", tech.MET1, Box(x0, vdd - RAIL, x1, vdd + RAIL), port=True)
