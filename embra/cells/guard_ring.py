"""Guard rings: the double ring around a cell, the p+ ring alone, and the n-well ring around pfets.

The double ring is a p+ tap ring in the substrate with an n+ tap ring in an n-well
around it. The n-well ring is an n+ tap ring in an n-well that also fills its inside.
"""

from embra import tech
from embra.geometry import Box, Cell, centred
from embra.netlist import Subckt

PORTS = ["VSS", "VDD"]
PTAP_TO_NWELL = 300           # diff/tap.11 asks 130; we keep the well further off the p+ ring


def spans(width):
    """The n-well band's width and the n+ tap's inset in it."""
    band = max(tech.NWELL_WIDTH, width + 2 * tech.NWELL_OVER_NTAP)
    return band, (band - width) // 2


def outer_margin(ring):
    """Distance from the inner box to the ring's outside edge."""
    band, _ = spans(ring.width)
    return ring.width + PTAP_TO_NWELL + band


def ring_boxes(inner, offset, width):
    """The four sides of a band of the given width, offset from the inner box."""
    x0, y0, x1, y1 = inner.x0 - offset - width, inner.y0 - offset - width, inner.x1 + offset + width, inner.y1 + offset + width
    return [
        Box(x0, y0, x1, y0 + width),
        Box(x0, y1 - width, x1, y1),
        Box(x0, y0 + width, x0 + width, y1 - width),
        Box(x1 - width, y0 + width, x1, y1 - width),
    ]


def contact_strips(inner, offset, width):
    """Contact strips along the middle of each side, stopping clear of the band's ends."""
    half = tech.LICON // 2
    middle = offset + width // 20 * 10
    x0, y0 = inner.x0 - offset - width, inner.y0 - offset - width
    x1, y1 = inner.x1 + offset + width, inner.y1 + offset + width
    end = tech.TAP_OVER_LICON_END
    bottom = inner.y0 - middle
    top = inner.y1 + middle
    left = inner.x0 - middle
    right = inner.x1 + middle

    # Magic centres the cuts in each strip, so a cut may reach either end, and the gap at a corner keeps mcon.2 too.
    gap = max(tech.LICON_SPACE, tech.MCON_SPACE)
    return [
        Box(x0 + end, bottom - half, x1 - end, bottom + half),
        Box(x0 + end, top - half, x1 - end, top + half),
        Box(left - half, bottom + half + gap, left + half, top - half - gap),
        Box(right - half, bottom + half + gap, right + half, top - half - gap),
    ]


def tap_ring(cell, inner, offset, width, tap, contact):
    for box in ring_boxes(inner, offset, width):
        cell.add(tap, box)
        cell.add(tech.LI, box)
        cell.add(tech.MET1, box)
    for strip in contact_strips(inner, offset, width):
        cell.add(contact, strip)
        cell.add(tech.MCON, strip)


def build(name, inner_width, inner_height, ring):
    """The ring around an inner box whose lower left corner is the origin."""
    cell = Cell(name, ports=list(PORTS))
    inner = Box(0, 0, inner_width, inner_height)
    band, inset = spans(ring.width)

    tap_ring(cell, inner, 0, ring.width, tech.PTAP, tech.PTAP_CONTACT)
    well_offset = ring.width + PTAP_TO_NWELL
    for box in ring_boxes(inner, well_offset, band):
        cell.add(tech.NWELL, box)
    tap_ring(cell, inner, well_offset + inset, ring.width, tech.NTAP, tech.NTAP_CONTACT)

    bottom_p = ring_boxes(inner, 0, ring.width)[0]
    bottom_n = ring_boxes(inner, well_offset + inset, ring.width)[0]
    cell.label("VSS", tech.MET1, centred(*bottom_p.centre, 2 * ring.width, ring.width), port=True)
    cell.label("VDD", tech.MET1, centred(*bottom_n.centre, 2 * ring.width, ring.width), port=True)
    return cell, Subckt(name, list(PORTS))


def around(parent, content, ring, name, p_alone=False):
    """Place a ring around a parent's content and return the inner box it surrounds, with the ring's cell and netlist.

    The ring is the double ring, or with p_alone the p+ ring on VSS alone.
    """
    inner = inner_box(content, ring)
    if p_alone:
        ring_cell, ring_netlist = single_ring(name, inner.width, inner.height, ring, "VSS")
    else:
        ring_cell, ring_netlist = build(name, inner.width, inner.height, ring)
    parent.place(ring_cell, "ring", inner.x0, inner.y0)
    return inner, ring_cell, ring_netlist


def single_ring(name, inner_width, inner_height, ring, net):
    """A p+ tap ring on VSS, or an n+ tap ring on VDD in an n-well that fills it, around an inner box whose lower left corner is the origin."""
    cell = Cell(name, ports=[net])
    inner = Box(0, 0, inner_width, inner_height)
    if net == "VDD":
        cell.add(tech.NWELL, inner.grow(ring.width + tech.NWELL_OVER_NTAP))
        tap_ring(cell, inner, 0, ring.width, tech.NTAP, tech.NTAP_CONTACT)
    else:
        tap_ring(cell, inner, 0, ring.width, tech.PTAP, tech.PTAP_CONTACT)
    bottom = ring_boxes(inner, 0, ring.width)[0]
    cell.label(net, tech.MET1, centred(*bottom.centre, 2 * ring.width, ring.width), port=True)
    return cell, Subckt(name, [net])


def nwell_ring(name, inner_width, inner_height, ring):
    return single_ring(name, inner_width, inner_height, ring, "VDD")


def nwell_around(parent, content, ring, name):
    """Place an n-well ring around a parent's content and return its inner box and its n-well."""
    inner = inner_box(content, ring)
    ring_cell, ring_netlist = nwell_ring(name, inner.width, inner.height, ring)
    parent.place(ring_cell, "well", inner.x0, inner.y0)
    return inner, inner.grow(ring.width + tech.NWELL_OVER_NTAP), ring_cell, ring_netlist


def inner_box(content, ring):
    """The content grown by the ring's clearance."""
    # Corners on a 10 nm grid, because Magic rounds the cuts of a contact strip that
    # starts on an odd 5 nm step, and two strips could then come too close.
    grown = content.grow(ring.clearance)
    return Box(-snap10(-grown.x0), -snap10(-grown.y0), snap10(grown.x1), snap10(grown.y1))


def snap10(value):
    return -(-value // 10) * 10


def port_patches(parent, inner, ring):
    """Metal 1 patches in the parent over the ring, carrying the VSS and VDD labels."""
    band, inset = spans(ring.width)
    bottom_p = ring_boxes(inner, 0, ring.width)[0]
    bottom_n = ring_boxes(inner, ring.width + PTAP_TO_NWELL + inset, ring.width)[0]
    parent.label("VSS", tech.MET1, centred(*bottom_p.centre, 2 * ring.width, ring.width), port=True)
    parent.label("VDD", tech.MET1, centred(*bottom_n.centre, 2 * ring.width, ring.width), port=True)
