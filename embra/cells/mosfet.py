"""A multi-finger MOSFET drawn in Magic's layers, with its terminals brought out.

Fingers run vertically; source and drain columns alternate, starting and ending
with a source when the finger count is even. The origin is the lower left corner
of the diffusion. Sources join on a metal 1 bar below the device, drains on a
metal 2 strap at the top of the diffusion, gates on a poly bar above it with a
metal 1 strip over its contacts.
"""

from dataclasses import dataclass

from embra import tech
from embra.geometry import Box

SD = 290                      # source or drain column: contact plus LICON_TO_GATE or DIFF_OVER_LICON_END
ROW_BAR = (-560, -300)        # source bar, metal 1
TAP = (-575, -285)            # p+ or n+ tap under the source bar
STRAP_BELOW_TOP = (280, 20)   # drain strap, metal 2, below the diffusion's top
GATE_BAR = (160, 430)         # poly bar above the diffusion
GATE_CONTACT = (210, 380)     # licon and mcon on the poly bar
GATE_STRIP = (180, 440)       # metal 1 over the gate contacts
BOTTOM = -590
TOP_ABOVE_W = 460


@dataclass
class Finger:
    drain: int
    source: int


@dataclass
class Terminals:
    diffusion: Box
    source_bar: Box
    drain_strap: Box
    gate_strip: Box
    gate_bar: Box
    columns: list
    fingers: list

    @property
    def drain_columns(self):
        return self.columns[1::2]

    @property
    def source_columns(self):
        return self.columns[0::2]


def width(length, fingers):
    return fingers * length + (fingers + 1) * SD


def height(w):
    return w + TOP_ABOVE_W - BOTTOM


def draw(cell, kind, w, l, fingers, x, y, tap=False, strap_from=None, strap_to=None):
    """Paint the device with its diffusion's lower left corner at (x, y)."""
    diff, contact = (tech.NDIFF, tech.NDIFF_CONTACT) if kind == "nfet" else (tech.PDIFF, tech.PDIFF_CONTACT)
    total = width(l, fingers)
    diffusion = cell.add(diff, Box(x, y, x + total, y + w))

    # source and drain columns
    columns = []
    for index in range(fingers + 1):
        left = x + index * (SD + l)
        centre = left + SD // 2
        columns.append(centre)
        cell.add(contact, Box(centre - 85, y + tech.DIFF_OVER_LICON, centre + 85, y + w - tech.DIFF_OVER_LICON))
        cell.add(tech.LI, Box(centre - 85, y - 40, centre + 85, y + w + 40))
        cell.add(tech.MCON, Box(centre - 85, y + tech.DIFF_OVER_LICON, centre + 85, y + w - tech.DIFF_OVER_LICON))
        bottom = y + ROW_BAR[1] if index % 2 == 0 else y - 20
        cell.add(tech.MET1, Box(centre - 130, bottom, centre + 130, y + w + 20))

    # gates
    gates = []
    for index in range(fingers):
        left = x + SD + index * (SD + l)
        gates.append((left, left + l))
        cell.add(tech.POLY, Box(left, y - tech.POLY_PAST_GATE, left + l, y + w + GATE_BAR[0]))
    bar_left, bar_right = gates[0][0], gates[-1][1]
    shortfall = 2 * tech.POLY_OVER_LICON_END + tech.LICON - (bar_right - bar_left)
    if shortfall > 0:
        extra = -(-shortfall // 10) * 5
        bar_left, bar_right = bar_left - extra, bar_right + extra
    gate_bar = cell.add(tech.POLY, Box(bar_left, y + w + GATE_BAR[0], bar_right, y + w + GATE_BAR[1]))
    contact_box = Box(bar_left + 80, y + w + GATE_CONTACT[0], bar_right - 80, y + w + GATE_CONTACT[1])
    cell.add(tech.POLY_CONTACT, contact_box)
    cell.add(tech.LI, Box(bar_left, contact_box.y0, bar_right, contact_box.y1))
    cell.add(tech.MCON, contact_box)
    gate_strip = cell.add(tech.MET1, Box(bar_left + 20, y + w + GATE_STRIP[0], bar_right - 20, y + w + GATE_STRIP[1]))

    # source bar, with a tap under it where the sources sit on the substrate or well
    source_bar = cell.add(tech.MET1, Box(x, y + ROW_BAR[0], x + total, y + ROW_BAR[1]))
    if tap:
        draw_tap_bar(cell, "p" if kind == "nfet" else "n", x, x + total, y)

    # drain strap with a via on every drain column
    drains = columns[1::2]
    strap_y0, strap_y1 = y + w - STRAP_BELOW_TOP[0], y + w - STRAP_BELOW_TOP[1]
    for centre in drains:
        cell.add(tech.VIA1, Box(centre - 130, strap_y0, centre + 130, strap_y1))
    left = drains[0] - 160 if strap_from is None else strap_from
    right = drains[-1] + 160 if strap_to is None else strap_to
    drain_strap = cell.add(tech.MET2, Box(left, strap_y0, right, strap_y1))

    fingers_out = []
    for index in range(fingers):
        drain_column = index + 1 if index % 2 == 0 else index
        source_column = index if index % 2 == 0 else index + 1
        fingers_out.append(Finger(drain_column, source_column))
    return Terminals(diffusion, source_bar, drain_strap, gate_strip, gate_bar, columns, fingers_out)


def draw_tap_bar(cell, polarity, x0, x1, y, contacts=None):
    """A tap strip under a row's source bar, from x0 to x1, for a device row at y.

    Contacts may stop short of the strip's ends (contacts = (c0, c1)) so that
    they keep clear of the contacts of a ring that the strip runs into.
    """
    tap, tap_contact = (tech.PTAP, tech.PTAP_CONTACT) if polarity == "p" else (tech.NTAP, tech.NTAP_CONTACT)
    c0, c1 = contacts if contacts else (x0 + tech.TAP_OVER_LICON_END, x1 - tech.TAP_OVER_LICON_END)
    cell.add(tap, Box(x0, y + TAP[0], x1, y + TAP[1]))
    contact_box = Box(c0, y + ROW_BAR[0] + 45, c1, y + ROW_BAR[1] - 45)
    cell.add(tap_contact, contact_box)
    cell.add(tech.LI, Box(c0 - 80, contact_box.y0, c1 + 80, contact_box.y1))
    cell.add(tech.MCON, contact_box)
    return cell.add(tech.MET1, Box(x0, y + ROW_BAR[0], x1, y + ROW_BAR[1]))
