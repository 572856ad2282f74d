"""The DAC's logic row: the 4-to-15 thermometer decoder and the 19 retiming latches.

The column plan below is the one source of the row's instances and nets. The SPICE
netlist, the structural Verilog and the layout are all written from it.
"""

from dataclasses import dataclass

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

    # The binary columns hold the two 2-to-3 thermometer decoders, the tie cell and the clock buffer.
    # The middle output of each decoder is its upper bit through a buffer, which gives it about
    # the delay of the other two and keeps the code pins' load small.
    extra = {
        THERMOMETER: [("row_and", "and2_1", {"A": "D7", "B": "D6", "X": "R3"}),
                      ("row_buffer", "buf_1", {"A": "D7", "X": "R2"}),
                      ("row_or", "or2_1", {"A": "D7", "B": "D6", "X": "R1"})],
        THERMOMETER + 1: [("column_and", "and2_1", {"A": "D5", "B": "D4", "X": "C3"}),
                          ("column_buffer", "buf_1", {"A": "D5", "X": "C2"}),
                          ("column_or", "or2_1", {"A": "D5", "B": "D4", "X": "C1"})],
        THERMOMETER + 2: [("tie", "conb_1", {"HI": "HI", "LO": "LO"})],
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
    """The least width of one column: a tap and its logic cells in the wider of its two rows."""
    widest = 0
    for row in (GATE_ROW, LATCH_ROW):
        cells = [cell for _, cell, cell_row, _ in logic(segment) if cell_row == row]
        widest = max(widest, KIT_CELLS[TAP][0] + sum(KIT_CELLS[cell][0] for cell in cells))
    return widest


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
            x = 0
            placements.append(Placement(f"tap{segment}_{row}", TAP, row, x, ()))
            x += KIT_CELLS[TAP][0]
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
