"""Via stacks between metal 1 and metal 4."""

from embra import tech
from embra.geometry import Box, centred

ORDER = [tech.MET1, tech.MET2, tech.MET3, tech.MET4]
THROUGH_PAD = 500


def via_stack(cell, x, y, bottom, top):
    """Vias from one metal up to another, centred on (x, y), with pads that meet each enclosure rule."""
    low, high = ORDER.index(bottom), ORDER.index(top)
    if low >= high:
        raise ValueError(f"no via from {bottom} up to {top}")
    if low == 0:
        cell.add(tech.MET1, centred(x, y, tech.VIA1_WIDTH + 2 * tech.MET_OVER_VIA1_END, tech.VIA1_WIDTH))
        cell.add(tech.VIA1, centred(x, y, tech.VIA1_WIDTH, tech.VIA1_WIDTH))
        cell.add(tech.MET2, centred(x, y, tech.VIA1_WIDTH + 2 * tech.MET_OVER_VIA1_END, tech.VIA1_WIDTH))
    if low <= 1 and high >= 2:
        cell.add(tech.MET2, centred(x, y, tech.VIA2_WIDTH + 2 * tech.MET2_OVER_VIA2_END, tech.VIA2_WIDTH))
        cell.add(tech.VIA2, centred(x, y, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
        cell.add(tech.MET3, centred(x, y, tech.VIA2_WIDTH + 2 * tech.MET3_OVER_VIA2, tech.VIA2_WIDTH + 2 * tech.MET3_OVER_VIA2))
    if high == 3:
        # A pad that metal 3 only passes through must still meet its least area (met3.6).
        pad = tech.VIA3_WIDTH + 2 * tech.MET3_OVER_VIA3_END if low == 2 else THROUGH_PAD
        cell.add(tech.MET3, centred(x, y, pad, pad))
        cell.add(tech.VIA3, centred(x, y, tech.VIA3_WIDTH, tech.VIA3_WIDTH))
        cell.add(tech.MET4, centred(x, y, tech.VIA3_WIDTH + 2 * tech.MET4_OVER_VIA3, tech.VIA3_WIDTH + 2 * tech.MET4_OVER_VIA3))


def layer_of(band):
    """Metal 2 for a drain strap, metal 1 for a gate strip or a source bar."""
    return band[0]


def extend(cell, layer, box, x_to):
    """Run a horizontal band from its box to x_to, keeping its height."""
    if x_to > box.x1:
        return cell.add(layer, Box(box.x1 - 5, box.y0, x_to, box.y1))
    return cell.add(layer, Box(x_to, box.y0, box.x0 + 5, box.y1))
