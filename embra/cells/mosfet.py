"""A multi-finger MOSFET drawn in Magic's layers, with its terminals brought out.

Sources join on a metal 1 bar below the device, drains on a metal 2 strap at the
top of the diffusion, and gates on a poly bar above it under a metal 1 strip.
"""

from dataclasses import dataclass

from embra import tech
from embra.geometry import Box

SD = 290                      # source or drain column, a contact with 60 nm to the gate or the diffusion's end
ROW_BAR = (-560, -300)        # source bar, metal 1
TAP = (-575, -285)            # p+ or n+ tap under the source bar
TAP_CONTACT_INSET = (ROW_BAR[1] - ROW_BAR[0] - tech.LICON) // 2   # the tap's contacts inside the source bar
STRAP_BELOW_TOP = (280, 20)   # drain strap, metal 2, below the diffusion's top
GATE_BAR = (160, 430)         # poly bar above the diffusion
GATE_CONTACT = (210, 380)     # licon and mcon on the poly bar
GATE_STRIP = (180, 440)       # metal 1 over the gate contacts
BOTTOM = -590
TOP_ABOVE_W = 460

# A pfet's gate contacts sit further above its diffusion, for the p+ implant around it.
GATE_LIFT = {"nfet": 0, "pfet": tech.POLY_LICON_TO_PDIFF - GATE_CONTACT[0]}

HALF_CONTACT = tech.LICON // 2
COLUMN_HALF = tech.VIA1_WIDTH // 2                                   # metal 1 column wide enough for via1
CONTACT_INSET = tech.DIFF_OVER_LICON
LI_PAST_DIFF = tech.LI_OVER_LICON_END - tech.DIFF_OVER_LICON          # li column beyond the diffusion
MET1_PAST_DIFF = tech.MET1_OVER_MCON_END - tech.DIFF_OVER_LICON      # metal 1 column beyond the diffusion
STRAP_PAST_VIA = tech.VIA1_WIDTH // 2 + tech.MET_OVER_VIA1_END


@dataclass
class Terminals:
    diffusion: Box
    source_bar: Box
    drain_strap: Box
    gate_strip: Box
    gate_bar: Box


def width(length, fingers):
    return fingers * length + (fingers + 1) * SD


def height(w, kind="nfet"):
    return w + top_above_w(kind) - BOTTOM


def top_above_w(kind):
    return TOP_ABOVE_W + GATE_LIFT[kind]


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
        contact_box = Box(centre - HALF_CONTACT, y + CONTACT_INSET, centre + HALF_CONTACT, y + w - CONTACT_INSET)
        cell.add(contact, contact_box)
        cell.add(tech.LI, Box(centre - HALF_CONTACT, y - LI_PAST_DIFF, centre + HALF_CONTACT, y + w + LI_PAST_DIFF))
        cell.add(tech.MCON, contact_box)
        bottom = y + ROW_BAR[1] if index % 2 == 0 else y - MET1_PAST_DIFF
        cell.add(tech.MET1, Box(centre - COLUMN_HALF, bottom, centre + COLUMN_HALF, y + w + MET1_PAST_DIFF))

    # gates
    gate_y = y + w + GATE_LIFT[kind]
    gates = []
    for index in range(fingers):
        left = x + SD + index * (SD + l)
        gates.append((left, left + l))
        cell.add(tech.POLY, Box(left, y - tech.POLY_PAST_GATE, left + l, gate_y + GATE_BAR[0]))
    bar_left, bar_right = gates[0][0], gates[-1][1]
    shortfall = 2 * tech.POLY_OVER_LICON_END + tech.LICON - (bar_right - bar_left)
    if shortfall > 0:
        extra = -(-shortfall // 10) * 5
        bar_left, bar_right = bar_left - extra, bar_right + extra
    gate_bar = cell.add(tech.POLY, Box(bar_left, gate_y + GATE_BAR[0], bar_right, gate_y + GATE_BAR[1]))
    contact_box = Box(bar_left + tech.POLY_OVER_LICON_END, gate_y + GATE_CONTACT[0],
                      bar_right - tech.POLY_OVER_LICON_END, gate_y + GATE_CONTACT[1])
    cell.add(tech.POLY_CONTACT, contact_box)
    cell.add(tech.LI, Box(bar_left, contact_box.y0, bar_right, contact_box.y1))
    cell.add(tech.MCON, contact_box)
    strip_inset = tech.POLY_OVER_LICON_END - tech.MET1_OVER_MCON_END
    gate_strip = cell.add(tech.MET1, Box(bar_left + strip_inset, gate_y + GATE_STRIP[0],
                                         bar_right - strip_inset, gate_y + GATE_STRIP[1]))

    # source bar, with a tap under it where the sources sit on the substrate or well
    source_bar = cell.add(tech.MET1, Box(x, y + ROW_BAR[0], x + total, y + ROW_BAR[1]))
    if tap:
        draw_tap_bar(cell, "p" if kind == "nfet" else "n", x, x + total, y)

    # drain strap with a via on every drain column
    drains = columns[1::2]
    strap_y0, strap_y1 = y + w - STRAP_BELOW_TOP[0], y + w - STRAP_BELOW_TOP[1]
    for centre in drains:
        cell.add(tech.VIA1, Box(centre - COLUMN_HALF, strap_y0, centre + COLUMN_HALF, strap_y1))
    left = drains[0] - STRAP_PAST_VIA if strap_from is None else strap_from
    right = drains[-1] + STRAP_PAST_VIA if strap_to is None else strap_to
    drain_strap = cell.add(tech.MET2, Box(left, strap_y0, right, strap_y1))

    return Terminals(diffusion, source_bar, drain_strap, gate_strip, gate_bar)


def draw_tap_bar(cell, polarity, x0, x1, y):
    """A tap strip under the source bar of a device row at y, from x0 to x1."""
    tap, tap_contact = (tech.PTAP, tech.PTAP_CONTACT) if polarity == "p" else (tech.NTAP, tech.NTAP_CONTACT)
    cell.add(tap, Box(x0, y + TAP[0], x1, y + TAP[1]))
    contact_box = Box(x0 + tech.TAP_OVER_LICON_END, y + ROW_BAR[0] + TAP_CONTACT_INSET,
                      x1 - tech.TAP_OVER_LICON_END, y + ROW_BAR[1] - TAP_CONTACT_INSET)
    cell.add(tap_contact, contact_box)
    cell.add(tech.LI, Box(contact_box.x0 - tech.LI_OVER_LICON_END, contact_box.y0, contact_box.x1 + tech.LI_OVER_LICON_END, contact_box.y1))
    cell.add(tech.MCON, contact_box)
    return cell.add(tech.MET1, Box(x0, y + ROW_BAR[0], x1, y + ROW_BAR[1]))
